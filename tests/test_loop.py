"""Loop model against hand figures"""

import cmath
import math
import subprocess
import sys

import numpy as np
import pytest

from hoist.loop import report, resolution, schemes, stability, sweep


# Resolution, equations (3), (5) and (6)

def test_equation_3():
    assert resolution.first_order_bits(64) == pytest.approx(6.0)
    assert resolution.first_order_bits(1000) == pytest.approx(9.9658, abs=1e-4)


def test_equation_5_by_hand():
    # log2(64 * 65 / 2) = log2(2080) = 11.0224, log2(32 * 33 / 2) = log2(528) = 9.0444
    assert resolution.second_order_bits(64, 3) == pytest.approx(14.0224, abs=1e-4)
    assert resolution.second_order_bits(32, 3) == pytest.approx(12.0444, abs=1e-4)
    assert resolution.second_order_bits(64, 1) == pytest.approx(12.0224, abs=1e-4)


def test_equation_6_by_hand():
    # log2(64 * 65 * 66 / 6) = log2(45760) = 15.4818, log2(32 * 33 * 34 / 6) = log2(5984) = 12.5469
    assert resolution.third_order_bits(64, 3) == pytest.approx(18.4818, abs=1e-4)
    assert resolution.third_order_bits(32, 3) == pytest.approx(15.5469, abs=1e-4)


@pytest.mark.parametrize("bad", [0, -4, 64.5, "sixty", None, float("nan")])
def test_bad_cycle_count_fails(bad):
    with pytest.raises(ValueError, match="N"):
        resolution.second_order_bits(bad, 3)


def test_garbled_flash_bits_fail():
    with pytest.raises(ValueError, match="bq"):
        resolution.second_order_bits(64, "three")


# Noise

def test_ktc_of_the_plan():
    # sqrt(2 k 300.15 K / 0.5 pF) = 128.7 uV, and the weighting at N = 64 divides it by 6.96
    assert resolution.ktc_uv(0.5e-12, 27) == pytest.approx(128.7, abs=0.1)
    assert 1 / resolution.noise_gain(64) == pytest.approx(6.96, abs=0.01)
    assert resolution.input_noise_uv(64, 0.5e-12, 27) == pytest.approx(18.5, abs=0.05)
    assert resolution.input_noise_uv(128, 0.5e-12, 27) == pytest.approx(13.1, abs=0.05)
    assert resolution.input_noise_uv(128, 0.5e-12, 125) == pytest.approx(15.1, abs=0.05)


def test_noise_weighting_by_hand():
    # Second order, N = 2: weights 1 and 2, so sqrt(1 + 4) / 3
    assert resolution.noise_gain(2) == pytest.approx(math.sqrt(5) / 3)
    assert resolution.noise_gain(4, order=1) == pytest.approx(0.5)
    assert resolution.weights(3, 3) == [1, 3, 6]


def test_converter_total_of_the_second_review():
    # 16.2 uV in band, 165 uV sampled and kT/C at N = 128 make 26.8 uV, 13.66 bits
    total = resolution.input_noise_uv(128, 0.5e-12, 27, band_uv=16.2, sampled_uv=165)
    assert total == pytest.approx(26.8, abs=0.05)
    assert resolution.noise_bits(total) == pytest.approx(13.66, abs=0.01)


def test_bits_of_the_quantization_yardstick():
    # LSB / sqrt(12) at 14 bits over 1.2 V is 21.14 uV
    assert resolution.noise_bits(21.14) == pytest.approx(14.0, abs=0.001)
    assert resolution.noise_bits(42.29) == pytest.approx(13.0, abs=0.001)


def test_combined_bits_lose_half_a_bit_at_equal_noise():
    noise = 1.2 / 2 ** 14 / math.sqrt(12) * 1e6
    assert resolution.combined_bits(14, noise) == pytest.approx(13.5, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    dict(capacitance=0.0), dict(capacitance=-0.5e-12), dict(celsius=-274.0),
    dict(sampled_uv="lots"), dict(band_uv=None),
])
def test_bad_noise_term_fails(arguments):
    values = {"n": 128, "capacitance": 0.5e-12, "celsius": 27.0, **arguments}
    with pytest.raises(ValueError):
        resolution.input_noise_uv(**values)


@pytest.mark.parametrize("bad", [0.0, -1.0, "lots", None])
def test_bad_noise_fails(bad):
    with pytest.raises(ValueError):
        resolution.noise_bits(bad)


# Roots and stability flags

def test_d3_of_the_paper_has_its_roots_at_the_origin():
    found = stability.roots(stability.d3(3, -3, 1))
    assert np.max(np.abs(found)) < 1e-5
    assert stability.stable(stability.d3(3, -3, 1))


def test_d3_triple_root_moves_by_the_cube_root_of_a_rounding_error():
    found = stability.roots(stability.d3(3, -3, 1 + 1e-15))
    assert 1e-6 < np.max(np.abs(found)) < 1e-4
    assert stability.stable(stability.d3(3, -3, 1 + 1e-15))


def test_d2_on_the_circle_is_unstable():
    # c1 = 1.5 and c2 = 0 put both roots on |z| = 1, which numpy returns just inside
    assert abs(np.max(np.abs(stability.roots(stability.d2(1.5, 0)))) - 1) < 1e-9
    assert not stability.jury_second_order(1.5, 0)
    assert not stability.stable_by_roots(stability.d2(1.5, 0))
    assert not stability.stable(stability.d2(1.5, 0))


@pytest.mark.parametrize("offset, expected", [(-1e-6, True), (1e-6, False)])
def test_d2_just_inside_and_outside_the_circle(offset, expected):
    c2 = offset
    radius = np.max(np.abs(stability.roots(stability.d2(1.5, c2))))
    assert radius == pytest.approx(math.sqrt(1 + offset), abs=1e-12)
    assert stability.jury_second_order(1.5, c2) is expected
    assert stability.stable(stability.d2(1.5, c2)) is expected


def test_c2_plus_one_just_above_one_is_unstable():
    assert not stability.jury_second_order(2.0, 1e-12)
    assert stability.jury_second_order(2.0, -1e-6)
    assert stability.stable(stability.d2(2.0, -1e-6))


def test_root_within_the_tolerance_of_the_circle_counts_as_on_it():
    assert stability.jury_second_order(2.0, -1e-12)
    assert not stability.stable(stability.d2(2.0, -1e-12))


@pytest.mark.parametrize("c1, c2, expected", [
    (0.5, -0.5, False), (0.5 + 1e-6, -0.5, True),
    (3.5, -0.5, False), (3.5 - 1e-6, -0.5, True),
])
def test_the_other_jury_conditions_at_their_limits(c1, c2, expected):
    assert stability.jury_second_order(c1, c2) is expected
    assert stability.stable_by_roots(stability.d2(c1, c2)) is expected


def d3_from_radius(radius):
    """D3 with roots radius e^(+-j pi/3) and 0.5"""
    pair = radius * cmath.exp(1j * math.pi / 3)
    monic = np.real(np.poly([pair, pair.conjugate(), 0.5]))
    return monic[1] + 3, monic[2] - 3, monic[3] + 1


@pytest.mark.parametrize("radius, expected", [(1.0, False), (1 - 1e-6, True), (1 + 1e-6, False)])
def test_d3_on_inside_and_outside_the_circle(radius, expected):
    coefficients = stability.d3(*d3_from_radius(radius))
    assert abs(np.max(np.abs(stability.roots(coefficients))) - radius) < 1e-9
    assert stability.stable(coefficients) is expected


def test_loop_denominators_follow_equations_7_and_8():
    for c1, c2 in [(2, -1), (1.5, 0), (1, -0.3)]:
        found = stability.denominator(schemes.fir_second(c1, c2))
        np.testing.assert_allclose(found, stability.d2(c1, c2), atol=1e-12)
    for taps in [(3, -3, 1), (2, -1, 0.5)]:
        found = stability.denominator(schemes.fir_third(*taps))
        np.testing.assert_allclose(found, stability.d3(*taps), atol=1e-12)


def test_two_flash_loop_is_stable_below_k1_of_one_and_a_half():
    assert stability.stable(stability.denominator(schemes.two_flash(1.5 - 1e-6, 1)))
    assert not stability.stable(stability.denominator(schemes.two_flash(1.5, 1)))
    assert not stability.stable(stability.denominator(schemes.two_flash(1.5 + 1e-6, 1)))


def test_denominator_of_the_injection_loop_by_hand():
    # 1 + (k1 + k2 - 2) / z + (1 - k2) / z^2
    found = stability.denominator(schemes.injection(0.5, 0.75))
    np.testing.assert_allclose(found, [1, -0.75, 0.25], atol=1e-12)


def test_denominator_must_start_with_one():
    with pytest.raises(ValueError):
        stability.roots([2.0, 1.0])


# Coefficients

@pytest.mark.parametrize("value, words", [
    (None, "k1 is missing"), ("0.8x", "k1 is not a number"),
    (float("nan"), "k1 is not finite"), (True, "k1 is not a number"),
])
def test_garbled_or_missing_coefficient_fails(value, words):
    with pytest.raises(ValueError, match=words):
        schemes.two_flash(k1=value)


def test_garbled_tap_of_equation_8_fails():
    with pytest.raises(ValueError, match="c2 is not a number"):
        stability.d3(3, "minus three", 1)


@pytest.mark.parametrize("argument", ["two_flash.k1=abc", "two_flash.k1", "k1=0.8",
                                      "two_flash.=0.8", "nosuch.k1=0.8", "two_flash.k9=1"])
def test_garbled_command_line_fails(argument, capsys):
    assert report.main([argument]) == 2
    assert "loop:" in capsys.readouterr().out


def test_override_reaches_the_scheme():
    built = {s.name: s for s in schemes.schemes(report.parse_overrides(["two_flash.k1=0.75"]))}
    assert built["two_flash"].taps == ((0.75,), (1.0,))


@pytest.mark.parametrize("changes, words", [
    ({"watched": (2,), "taps": ((1.0,),)}, "does not exist"),
    ({"taps": ()}, "one tap list per flash"),
    ({"bits": 0}, "at least one bit"),
    ({"gains": (1.0,)}, "one gain and one injection"),
])
def test_malformed_scheme_fails(changes, words):
    fields = dict(name="broken", figure="none", order=2, gains=(1.0, 1.0),
                  injections=(0.0, 0.0), watched=(1,), taps=((1.0,),))
    with pytest.raises(ValueError, match=words):
        schemes.Scheme(**{**fields, **changes})


# Flash

def test_flash_reads_ties_and_limits():
    assert schemes.quantize(0.0, 3) == pytest.approx(1 / 14)
    assert schemes.quantize(-1 / 7, 3) == pytest.approx(-1 / 14)
    assert schemes.quantize(-1 / 7 - 1e-12, 3) == pytest.approx(-3 / 14)
    assert schemes.quantize(5.0, 3) == pytest.approx(0.5)
    assert schemes.quantize(-5.0, 3) == pytest.approx(-0.5)
    assert schemes.quantize(-1e-12, 1) == pytest.approx(-0.5)


# Swings

def test_first_order_swing_and_residue_by_hand():
    # x = 0.3: the state runs -0.2, 0.6, 0.4, 0.2, 0.0 and repeats, so after 64 cycles it is 0.2
    run = schemes.simulate(schemes.first_order(), [0.3], 64)
    assert run.peaks[0, 0] == pytest.approx(0.6, abs=1e-12)
    assert run.final[0, 0] == pytest.approx(0.2, abs=1e-12)
    assert run.bounded[0]
    assert schemes.simulate(schemes.first_order(), [0.3], 1).peaks[0, 0] == pytest.approx(0.2)


def test_an_input_at_vrefp_overloads_the_two_flash_loop():
    # The first accumulator holds at 0.5 - 1.8 / 14 = 13/35 and the second leaves its range
    run = schemes.simulate(schemes.two_flash(), [0.5], 10)
    assert run.exit_cycle[0] == 3
    assert run.peaks[0, 0] == pytest.approx(13 / 35, abs=1e-12)


@pytest.mark.parametrize("values, inputs, expected", [
    ([0.2, 0.5], [-0.1, 0.3], (0.5, 0.3)),
    ([0.5, 0.2], [-0.1, 0.3], (0.5, -0.1)),
    ([0.4, 0.4], [-0.1, 0.3], (0.4, -0.1)),
])
def test_largest_swing_in_both_orders(values, inputs, expected):
    assert sweep.largest(values, inputs) == expected


@pytest.mark.parametrize("values, inputs", [([], []), ([0.2], [0.1, 0.2]), ([0.2, float("nan")], [0, 1])])
def test_largest_of_bad_swings_fails(values, inputs):
    with pytest.raises(ValueError):
        sweep.largest(values, inputs)


def test_common_range_in_both_orders():
    wide = sweep.InputRange(-0.45, 0.40)
    narrow = sweep.InputRange(-0.30, 0.45)
    for pair in ([wide, narrow], [narrow, wide]):
        found = sweep.common(pair)
        assert (found.low, found.high) == (-0.30, 0.40)


def test_disjoint_ranges_fail():
    with pytest.raises(ValueError):
        sweep.common([sweep.InputRange(0.1, 0.2), sweep.InputRange(-0.2, -0.1)])


def test_range_needs_mid_scale_in_range():
    with pytest.raises(RuntimeError, match="mid-scale"):
        sweep.input_range(schemes.fir_third(), cycles=64, limit=0.1, points=8)


@pytest.mark.parametrize("points", [7, 0])
def test_range_needs_a_grid_through_mid_scale(points):
    with pytest.raises(ValueError, match="even count"):
        sweep.input_range(schemes.two_flash(), cycles=64, points=points)


def test_range_of_the_two_flash_loop():
    scheme = schemes.two_flash()
    span = sweep.input_range(scheme)
    assert -0.5 < span.low < 0 < span.high < 0.5
    just_out = schemes.simulate(scheme, [span.low - 1e-6, span.high + 1e-6], sweep.CYCLES)
    assert not just_out.bounded.any()
    ends = schemes.simulate(scheme, [span.low, span.high], sweep.CYCLES)
    assert ends.bounded.all()


def test_range_of_one_conversion_equals_the_long_run():
    scheme = schemes.two_flash()
    spans = [sweep.input_range(scheme, cycles) for cycles in (128, sweep.CYCLES)]
    assert (spans[0].low, spans[0].high) == (spans[1].low, spans[1].high)


def test_two_flash_second_accumulator_beside_the_conventional_loop():
    inputs = np.linspace(-0.1, 0.1, 201)
    two = schemes.simulate(schemes.two_flash(), inputs, sweep.CYCLES).peaks[1]
    conventional = schemes.simulate(schemes.incremental_second(), inputs, sweep.CYCLES).peaks[1]
    assert np.all(two < conventional)
    scheme = schemes.two_flash()
    span = sweep.input_range(scheme)
    assert sweep.swings(scheme, span).peaks[1] == pytest.approx(1.0, abs=1e-6)


# First accumulator in volts

def test_first_accumulator_fits_the_output_range_at_a1_of_one_half():
    scheme = schemes.two_flash()
    span = sweep.input_range(scheme)
    peak = sweep.swings(scheme, span).peaks[0]
    low, high = report.output_swing(peak, 0.5)
    assert 0.3 <= low and high <= 1.5
    assert report.fits(peak, 0.5)


@pytest.mark.parametrize("peak, expected", [(1.0 - 1e-9, True), (1.0 + 1e-9, False)])
def test_output_range_just_inside_and_past_its_limit(peak, expected):
    assert report.fits(peak, 0.5) is expected
    assert report.largest_a1(1.0) == pytest.approx(0.5)


def test_report_prints_every_table():
    result = subprocess.run([sys.executable, "-m", "hoist.loop"], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for title in ["equations (3), (5) and (6)", "kT/C of Cs", "Denominator of each loop",
                  "Convertible input range", "against the first-order loop",
                  "same-order incremental loop", "First accumulator of Fig. 4"]:
        assert title in result.stdout
    assert "output = " in result.stdout and ", fits" in result.stdout
