"""Converter offset and nonlinearity against hand figures"""

import math

import numpy as np
import pytest

from hoist.loop import converter, schemes, sweep

POINTS = 129
CYCLES = converter.CYCLES
LSB = 2.0 ** -14

# Figures of one corner as the settle and ac benches print them
FIGURES = {"droop_low_uv_us": -20.0, "droop_mid_uv_us": -25.0, "droop_high_uv_us": -60.0,
           "inject_uv": 400.0, "reset_shift_uv": 1500.0, "gain_db": 80.0}


@pytest.fixture(scope="module")
def span():
    return sweep.input_range(schemes.two_flash())


def write_run(folder, figures=None, skip=None, garble=None):
    """Settle and ac bench logs at every corner as the sign-off command leaves them

    skip is a (corner, figure) left out, garble a (corner, figure, text) printed in its place.
    """
    figures = figures or {corner: FIGURES for corner in converter.CORNERS}
    for corner, values in figures.items():
        for bench, names in (("settle", converter.SETTLE_FIGURES), ("ac", converter.AC_FIGURES)):
            log = folder / "spec" / bench / corner / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            lines = ["Circuit: * bench", "Doing analysis at TEMP = 27.000000"]
            for name in names:
                if (corner, name) == skip:
                    continue
                if garble and (corner, name) == garble[:2]:
                    lines.append(f"{name} = {garble[2]}")
                else:
                    lines.append(f"{name} = {values[name]:.10e}")
            log.write_text("\n".join(lines) + "\n")
    return folder


def least_squares_bound(inputs, bound):
    """Largest distance from the least-squares line that errors within the bound can give"""
    design = np.vstack([inputs, np.ones_like(inputs)]).T
    residual = np.eye(inputs.size) - design @ np.linalg.pinv(design)
    return bound * float(np.abs(residual).sum(axis=1).max())


# Units

def test_output_volts_and_units_by_hand():
    print("converter: the first accumulator's output is 0.9 V + 0.6 V times its state")
    # 0.4771 spans at a1 = 0.5 over 1.2 V is 0.286 V above 0.9 V
    assert converter.output_volts(0.4771) == pytest.approx(1.18626, abs=1e-9)
    assert converter.output_units(600000.0) == pytest.approx(1.0)
    assert converter.output_units(-30.0) == pytest.approx(-5e-5)


def test_droop_between_and_beyond_the_levels():
    print("converter: droop is linear between 0.3 V, 0.9 V and 1.5 V and flat beyond")
    first = converter.Accumulator((-10.0, -20.0, -80.0))
    states = np.array([(level - 0.9) / 0.6 for level in (0.2, 0.3, 0.6, 1.2, 1.6)])
    expected = np.array([-10.0, -10.0, -15.0, -50.0, -80.0]) / 600000.0
    assert first.droop(states) == pytest.approx(expected, rel=1e-12)


def test_finite_gain_loss_by_hand():
    print("converter: a gain of 25 loses a1 / (A + 1 + a1) = 0.5 / 26.5 of the state a cycle")
    assert converter.Accumulator(gain_db=20 * math.log10(25)).loss == pytest.approx(0.5 / 26.5, rel=1e-12)
    assert converter.IDEAL.loss == 0.0


def test_quiet_cycle_of_the_model_moves_by_inject_uv():
    print("converter: a cycle with vin = vdac from the reset shift moves by inject_uv")
    first = converter.Accumulator.from_figures(FIGURES)
    shift = first.update(np.array(first.start), 0.0) - first.start
    assert float(shift) == pytest.approx(converter.output_units(400.0), rel=1e-12)
    # Take out the droop of 1 us at 0.9015 V, -25 - 35 x 0.0015 / 0.6 = -25.0875 uV, and the loss at 1500 uV
    loss = first.loss * 1500.0
    assert first.injection_uv == pytest.approx(400.0 + 25.0875 + loss, rel=1e-12)


# Decoder

def test_ideal_converter_within_the_quantization_bound(span):
    print("converter: the ideal loop decodes every input within half a step of the residue flash")
    inputs = converter.grid(span, converter.GRID)
    errors = np.abs(converter.convert(converter.IDEAL, inputs) - inputs)
    bound = converter.quantization_bound(CYCLES)
    assert bound / LSB == pytest.approx(0.5 / 7 / 8256 * 16384, rel=1e-12)
    assert errors.max() <= bound * (1 + 1e-9)


def test_ideal_converter_reads_zero_offset_and_quantization_inl(span):
    print("converter: the ideal loop's offset reads zero and its INL is quantization alone")
    inputs = converter.grid(span, POINTS)
    found = converter.study(converter.IDEAL, span, POINTS)
    assert abs(found.offset) < 0.02
    assert found.inl <= least_squares_bound(inputs, converter.quantization_bound(CYCLES)) / LSB
    assert found.inl > 0.0


def test_decoder_refuses_a_loop_it_cannot_decode():
    print("converter: the decoder refuses a loop with injection between its accumulators")
    with pytest.raises(ValueError, match="two plain accumulators"):
        converter.convert(converter.IDEAL, [0.0], scheme=schemes.incremental_second())


# Offset and gain error

def test_constant_droop_offset_by_hand(span):
    print("converter: -40 uV/us at every level reads -80 uV at the input, -1.092 LSB")
    # A charge c on the first accumulator each cycle adds to x - d[n] like the input, so
    # v2[N] = W (x + c) - sum of (N - n) d[n] and the decoder returns x + c. The droop of
    # -40 uV over one period at the output is c = -40 uV / (a1 1.2 V) = -6.67e-5 spans,
    # -80 uV at the input and -6.67e-5 x 16384 = -1.0923 LSB.
    found = converter.study(converter.Accumulator((-40.0, -40.0, -40.0)), span, POINTS)
    assert found.offset == pytest.approx(-40e-6 / 0.6 * 16384, abs=0.02)
    assert found.offset == pytest.approx(-1.0923, abs=0.02)


def test_injection_offset_by_hand(span):
    print("converter: inject_uv of 300 uV with a flat droop reads 8.192 LSB")
    # The droop and the injection together move a quiet cycle by inject_uv, 300 uV / 0.6 V spans
    figures = dict(FIGURES, droop_low_uv_us=-40.0, droop_mid_uv_us=-40.0, droop_high_uv_us=-40.0,
                   inject_uv=300.0, reset_shift_uv=0.0, gain_db=math.inf)
    found = converter.study(converter.Accumulator.from_figures(figures), span, POINTS)
    assert found.offset == pytest.approx(300e-6 / 0.6 * 16384, abs=0.02)


def test_reset_shift_offset_by_hand(span):
    print("converter: a reset shift of 3 mV reads 2 r / (N + 1) = 1.270 LSB")
    # v1 starts at r, so v2[N] holds N r more and the decoder returns x + N r / W = x + 2 r / (N + 1).
    # r = 3 mV / 0.6 V = 5e-3 spans gives 7.75e-5 spans, 1.270 LSB.
    found = converter.study(converter.Accumulator(reset_uv=3000.0), span, POINTS)
    assert found.offset == pytest.approx(2 * 5e-3 / (CYCLES + 1) * 16384, abs=0.02)


def test_level_proportional_droop_gain_error_by_hand(span):
    print("converter: a droop of -20000 uV/us per V from 0.9 V gives a gain error of -2 lam / (N + 1)")
    # The droop takes lam v1[n] each cycle with lam = 20000e-6 x 0.6 V / 0.6 V = 0.02. That loss
    # enters like an input weighted by (N - n) / W, so the decoded error is -lam / W times the sum
    # of (N - n) v1[n], which is the sum of v2 over the conversion. The DAC's mean is the input
    # and the first flash's mean is near zero, so v2's mean is near x / k2 and the error is
    # -2 lam x / (k2 (N + 1)), a gain error of -0.04 / 129 = -3.10e-4 with k2 = 1.
    first = converter.Accumulator((12000.0, 0.0, -12000.0))
    found = converter.study(first, span, POINTS)
    assert found.gain_error == pytest.approx(-2 * 0.02 / (CYCLES + 1), rel=0.05)


def test_finite_gain_error_by_hand(span):
    print("converter: a gain of 25 gives a gain error of -2 (0.5 / 26.5) / 129 = -2.93e-4")
    first = converter.Accumulator(gain_db=20 * math.log10(25))
    found = converter.study(first, span, POINTS)
    assert found.gain_error == pytest.approx(-2 * (0.5 / 26.5) / (CYCLES + 1), rel=0.05)


# Line, INL and verdict

@pytest.mark.parametrize("order", [1, -1])
def test_least_squares_line_and_inl_by_hand(order):
    print("converter: errors 0, 1, 0, 0 LSB at 0 to 0.3 spans give the line 0.4 - x and INL 0.7")
    # About the means 0.15 span and 0.25 LSB the sums are -0.05 and 0.05, so the slope is
    # -1 LSB a span and the line passes 0.25 + 0.15 = 0.4 LSB at 0. At 0.1 the error lies
    # 1 - 0.3 = 0.7 LSB above it.
    inputs = np.array([0.0, 0.1, 0.2, 0.3])[::order]
    errors = np.array([0.0, 1.0, 0.0, 0.0])[::order]
    found = converter.linearity(inputs, inputs + errors * LSB)
    assert found.offset == pytest.approx(0.4, abs=1e-6)
    assert found.inl == pytest.approx(0.7, abs=1e-6)
    assert found.worst_input == pytest.approx(0.1)
    assert found.gain_error == pytest.approx(-1.0 * LSB, rel=1e-6)


@pytest.mark.parametrize("results", [[0.0, 0.1, float("nan"), 0.3], [0.0, 0.1, 0.2]])
def test_garbled_results_fail(results):
    print("converter: a result that is not finite or missing fails")
    with pytest.raises(ValueError):
        converter.linearity([0.0, 0.1, 0.2, 0.3], results)


@pytest.mark.parametrize("inl, missed", [(0.5 + 1e-9, ["ff_hot"]), (0.5 - 1e-9, [])])
def test_inl_just_past_and_just_inside_half_an_lsb(inl, missed):
    print(f"converter: INL {inl:.9f} LSB against the 0.5 LSB limit")
    results = {"tt": converter.Linearity(0.0, 0.2, 0.0, 0.0), "ff_hot": converter.Linearity(0.0, inl, 0.0, 0.0)}
    assert converter.misses(results) == missed


@pytest.mark.parametrize("names", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(names):
    print(f"converter: the worst INL is found with the corners in the order {names}")
    values = {"tt": 0.21, "ff_hot": 0.34}
    results = {name: converter.Linearity(0.0, values[name], 0.0, 0.0) for name in names}
    assert converter.worst(results) == "ff_hot"


# Command on a run folder

def test_command_prints_every_corner(tmp_path, capsys):
    print("converter: the command prints every corner, the worst INL and the verdict")
    assert converter.main([str(write_run(tmp_path))]) == 0
    out = capsys.readouterr().out
    for corner in converter.CORNERS:
        assert any(line.startswith(f"{corner} ") and line.endswith("within") for line in out.splitlines())
    assert "worst INL: tt" in out
    assert "every corner's INL is within 0.5 LSB" in out


def test_command_prints_a_miss_and_exits_zero(tmp_path, capsys):
    print("converter: a droop of -3000 uV/us at 1.5 V alone at ss_hot is printed as a miss")
    figures = {corner: FIGURES for corner in converter.CORNERS}
    figures["ss_hot"] = dict(FIGURES, droop_low_uv_us=0.0, droop_mid_uv_us=0.0, droop_high_uv_us=-3000.0)
    assert converter.main([str(write_run(tmp_path, figures))]) == 0
    out = capsys.readouterr().out
    assert any(line.startswith("ss_hot ") and line.endswith("miss") for line in out.splitlines())
    assert "worst INL: ss_hot" in out
    assert "INL past 0.5 LSB at ss_hot: miss" in out


@pytest.mark.parametrize("name", ["inject_uv", "droop_high_uv_us", "gain_db"])
def test_missing_figure_fails(tmp_path, capsys, name):
    print(f"converter: a log without {name} fails")
    assert converter.main([str(write_run(tmp_path, skip=("ss_cold", name)))]) != 0
    assert f"no figure {name}" in capsys.readouterr().out


@pytest.mark.parametrize("garbled", ["about", "nan", "3.9e+02uV"])
def test_garbled_figure_fails(tmp_path, capsys, garbled):
    print(f"converter: inject_uv = {garbled} at tt fails")
    assert converter.main([str(write_run(tmp_path, garble=("tt", "inject_uv", garbled)))]) != 0
    assert "inject_uv" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["settle", "ac"])
def test_missing_corner_fails(tmp_path, capsys, bench):
    print(f"converter: a run without the {bench} folder of ff_cold fails")
    write_run(tmp_path)
    for item in (tmp_path / "spec" / bench / "ff_cold").iterdir():
        item.unlink()
    (tmp_path / "spec" / bench / "ff_cold").rmdir()
    assert converter.main([str(tmp_path)]) != 0
    assert "no bench log" in capsys.readouterr().out


# Settle figures from the settle study

def write_study(folder, run, figures):
    """Settle study outputs at every corner, named as the study runner names them"""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in converter.CORNERS:
        text = (run / "spec" / "settle" / corner / "run.log").read_text()
        for name, value in figures.get(corner, {}).items():
            text = "\n".join(f"{name} = {value:.10e}" if line.startswith(f"{name} = ") else line
                             for line in text.splitlines()) + "\n"
        (folder / f"settle.{corner}.out").write_text(text)
    return folder


def test_settle_study_takes_the_place_of_the_settle_bench(tmp_path, capsys):
    print("converter: with a settle study given, its inject_uv at tt is the one converted")
    run = write_run(tmp_path / "run")
    study = write_study(tmp_path / "study", run, {"tt": {"inject_uv": 900.0}})
    assert converter.main([str(run), str(study)]) == 0
    out = capsys.readouterr().out
    assert "the settle figures in" in out
    assert any(line.startswith("tt ") and "900.0" in line for line in out.splitlines())


def test_missing_settle_study_corner_fails(tmp_path, capsys):
    print("converter: a settle study without its ff_hot output fails")
    run = write_run(tmp_path / "run")
    study = write_study(tmp_path / "study", run, {})
    (study / "settle.ff_hot.out").unlink()
    assert converter.main([str(run), str(study)]) != 0
    assert "no bench log" in capsys.readouterr().out


def test_signoff_sim_folder_takes_the_place_of_the_settle_bench(tmp_path, capsys):
    print("converter: with a signoff sim folder given, its inject_uv at ss_cold is the one converted")
    run = write_run(tmp_path / "run")
    schematic = write_run(tmp_path / "schematic", {corner: dict(FIGURES, inject_uv=700.0 if corner == "ss_cold"
                                                                   else FIGURES["inject_uv"])
                                                   for corner in converter.CORNERS})
    assert converter.main([str(run), str(schematic)]) == 0
    out = capsys.readouterr().out
    assert any(line.startswith("ss_cold ") and "700.0" in line for line in out.splitlines())
    assert not any(line.startswith("tt ") and "700.0" in line for line in out.splitlines())


def test_missing_corner_of_a_signoff_sim_folder_fails(tmp_path, capsys):
    print("converter: a signoff sim folder without the settle log of ff_hot fails")
    run = write_run(tmp_path / "run")
    schematic = write_run(tmp_path / "schematic")
    (schematic / "spec" / "settle" / "ff_hot" / "run.log").unlink()
    assert converter.main([str(run), str(schematic)]) != 0
    assert "no bench log" in capsys.readouterr().out
