"""OTA benches against stand-ins"""

import math

import pytest

from cases.bench_runs import run_bench
from hoist.blocks import accumulator

BOLTZMANN = 1.380649e-23


def decibels(ratio):
    return 20 * math.log10(ratio)


def ota(body):
    """A stand-in OTA whose bias pin only sinks the bias current"""
    return f".subckt ota vdd vss ibias inp inn out\nrbias ibias vss 100k\n{body}\n.ends\n"


def network():
    """Switches that conduct 1 mS when en is high, Cs of 1 pF and Cf of 2 pF"""
    switches = "".join(f".subckt {name} a b en en_b vdd vss\n"
                       "bswitch a b i = v(a, b) * (v(en) > 0.5 ? 1m : 1p)\n.ends\n"
                       for name in (accumulator.SWITCH, accumulator.RESET))
    return switches + ".subckt cap_array_l ta ba tb bb vss\ncsample ta ba 1p\ncfeedback tb bb 2p\n.ends\n"


# AC

def test_ac_bench_reads_gm_times_r(tmp_path):
    print("ac bench: 1 mS into 10 MOhm reads 80 dB")
    body = "gstage vss out inp inn 1m\nroutput out level 10meg\nvlevel level vss 0.9"
    found, output = run_bench(tmp_path, "ac", 1.8, ota(body))
    assert found["gain_db"] == pytest.approx(decibels(1e-3 * 10e6), abs=0.05), output


# Swing

# The output resistance follows a copy of v(out) that a 1e6 s filter holds still at 1 Hz,
# and it carries no DC current, so each level's gain is exactly 1 mS times the hand resistance.
def swing_stand_in(tilt):
    resistance = f"10meg * (1 - 1.5 * (v(slow) - 0.9)^2 + {tilt} * (v(slow) - 0.9))"
    return ota(f"gstage vss out inp inn 1m\necopy copy vss out vss 1\nrslow copy slow 1meg\n"
               f"cslow slow vss 1\nbload out slow i = v(out, slow) / ({resistance})")


def swing_resistance(tilt, level):
    return 10e6 * (1 - 1.5 * (level - 0.9) ** 2 + tilt * (level - 0.9))


@pytest.mark.parametrize("tilt, level", [(0.2, 0.3), (-0.3, 1.5)])
def test_swing_bench_finds_the_least_gain_at_either_end(tmp_path, tilt, level):
    gain = decibels(1e-3 * swing_resistance(tilt, level))
    other = decibels(1e-3 * swing_resistance(tilt, 1.8 - level))
    print(f"swing bench: a tilt of {tilt} reads {gain:.3f} dB at {level} V, against {other:.3f} dB at the other end")
    found, output = run_bench(tmp_path, "swing", 1.8, swing_stand_in(tilt))
    assert found["gain_min_db"] == pytest.approx(gain, abs=0.01), output
    assert found["gain_min_level_v"] == pytest.approx(level, abs=1e-6)


# Loop

# In reset the switch shorts Cf, so the output carries only the 1 pF load.
def test_loop_bench_reads_the_one_pole_crossover(tmp_path):
    crossover = 100e-6 / (2 * math.pi * 1e-12) / 1e6
    print(f"loop bench: 100 uS into 1 pF crosses at {crossover:.3f} MHz with 90 deg")
    found, output = run_bench(tmp_path, "loop", 1.8, ota("gstage vss out inp inn 100u\nroutput out vss 1g") + network())
    assert found["ugf_mhz"] == pytest.approx(crossover, rel=0.05), output
    assert found["pm_deg"] == pytest.approx(90, abs=1)


# With 0.5 pF at the input, hold feeds back beta = Cf / (Cf + Cin) and loads the output with 1 pF plus Cf (1 - beta),
# and integration adds Cs to the input's side. Reset with phi2 closed feeds back all of the output and loads it
# with 1 pF, Cs and Cin through the rst switch.
@pytest.mark.parametrize("network_name, input_side", [("hold", 0.5e-12), ("integrate", 1.5e-12), ("reset_phi2", None)])
def test_loop_bench_reads_the_crossover_of_each_feedback(tmp_path, network_name, input_side):
    feedback = 2e-12
    if input_side is None:
        crossover = 100e-6 / (2 * math.pi * (1e-12 + 1e-12 + 0.5e-12)) / 1e6
    else:
        beta = feedback / (feedback + input_side)
        crossover = beta * 100e-6 / (2 * math.pi * (1e-12 + feedback * (1 - beta))) / 1e6
    print(f"loop bench: the {network_name} network of a 100 uS stand-in with 0.5 pF at its input crosses at "
          f"{crossover:.3f} MHz by hand")
    found, output = run_bench(tmp_path, "loop", 1.8,
                              ota("gstage vss out inp inn 100u\nroutput out vss 1g\ncinput inn vss 0.5p") + network())
    assert found[f"crossover_{network_name}_mhz"] == pytest.approx(crossover, rel=0.03), output


# A second pole at 20 MHz hurts the highest crossover, which is reset's once the 0.5 pF
# input lowers the hold network's feedback. A lag doublet from 0.21 MHz to 1.06 MHz hurts
# the integration network's crossover near 1.5 MHz more than that of reset with phi2 closed
# near 1.8 MHz and those of reset and hold near 3.3 MHz.
# An output resistance of 4 kOhm puts a pole at 20 MHz under the 2 pF of reset with phi2
# closed and at 40 MHz or above under the others, all crossing at 10.6 MHz to 15.9 MHz.
WORST = {
    "reset": "einput difference vss inp inn 1\nrpole difference pole 1k\ncpole pole vss 8p\n"
             "gstage vss out pole vss 100u\nroutput out vss 1g\ncinput inn vss 0.5p",
    "integrate": "einput difference vss inp inn 1\nrlag difference lag 4k\nrzero lag zero 1k\nczero zero vss 150p\n"
                 "gstage vss out lag vss 100u\nroutput out vss 1g",
    "reset_phi2": "gstage vss inner inp inn 100u\nrinner inner vss 1g\ncinner inner vss 1p\n"
                  "ebuffer drive vss inner vss 1\nroutput drive out 4k",
}


@pytest.mark.parametrize("worst", WORST)
def test_loop_bench_takes_the_least_of_four_margins(tmp_path, worst):
    found, output = run_bench(tmp_path, "loop", 1.8, ota(WORST[worst]) + network())
    margins = {network: found.get(f"pm_{network}_deg") for network in ("reset", "reset_phi2", "hold", "integrate")}
    print(f"loop bench: {worst} should be least, margins {margins}")
    assert None not in margins.values(), output
    assert min(margins, key=margins.get) == worst
    assert found["pm_deg"] == pytest.approx(margins[worst], abs=1e-9)
    others = [margin for network, margin in margins.items() if network != worst]
    assert margins[worst] < min(others) - 2


# Offset

@pytest.mark.parametrize("offset, millivolts", [("1.5m", 1.5), ("-2.0m", -2.0)])
def test_offset_bench_reads_the_input_offset(tmp_path, offset, millivolts):
    print(f"offset bench: a {offset}V source at inp and a gain of 1e7 read {millivolts} mV")
    body = f"voffset shifted inp dc {offset}\ngstage vss out shifted inn 1m\nroutput out vss 10g"
    found, output = run_bench(tmp_path, "offset", 1.8, ota(body))
    assert found["vos_mv"] == pytest.approx(millivolts, abs=0.01), output


# Supply rejection

@pytest.mark.parametrize("coupling", [0.01, 0.0102])
def test_psrr_bench_reads_the_supply_coupling(tmp_path, coupling):
    rejection = -decibels(coupling)
    print(f"psrr bench: a follower that passes {coupling} of vdd reads {rejection:.3f} dB")
    found, output = run_bench(tmp_path, "psrr", 1.8, ota(f"bfollow out vss v = v(inp) + {coupling} * v(vdd)"))
    assert found["psrr_1mhz_db"] == pytest.approx(rejection, abs=0.01), output


# Noise

# The bias resistor's noise reaches nothing, so rnoise is the only source at the output.
@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    body = "rnoise inp sense 10k\nefollow out vss sense vss 1"
    return run_bench(tmp_path_factory.mktemp("noise"), "noise", 1.8, ota(body) + network())


def resistor_noise_uv(band_stop, celsius=27):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * 10e3 * (band_stop - 1)) * 1e6


def test_noise_bench_reads_temperature_cs_and_the_4k_band(noise_run):
    print(f"noise bench: 10 kOhm at 27 C reads {resistor_noise_uv(4e3):.4f} uV to 4 kHz, "
          f"{resistor_noise_uv(8e3):.4f} uV to 8 kHz, and Cs reads 1 pF")
    found, output = noise_run
    assert found["temperature_c"] == pytest.approx(27, abs=1e-9), output
    assert found["cs_pf"] == pytest.approx(1.0, abs=1e-3)
    assert found["vn_4k_uv"] == pytest.approx(resistor_noise_uv(4e3), rel=1e-3)
    assert found["vn_8k_uv"] == pytest.approx(resistor_noise_uv(8e3), rel=1e-3)


# A noise sweep of 50 points a decade from 1 Hz ends at 478.6 kHz, so the bench must
# reach the band's end by interpolation to read this figure.
def test_noise_bench_reads_the_500k_band(noise_run):
    print(f"noise bench: 10 kOhm at 27 C reads {resistor_noise_uv(500e3):.4f} uV to 500 kHz")
    found, output = noise_run
    assert found["vn_in_uv"] == pytest.approx(resistor_noise_uv(500e3), rel=1e-3), output


# Missing and garbled input

# The ignored line leaves the OTA output without a DC path, and the deck runs on.
BROKEN = {
    "missing": ("no OTA", "", "unknown subckt"),
    "unparsed": ("an OTA with a line ngspice cannot parse",
                 ota("gstage vss out inp inn 100u\nroutput out vss 1g\nbroken ( out vss"), "mal formed"),
    "ignored": ("an OTA with a resistor line ngspice ignores",
                ota("gstage vss out inp inn 100u\nroutput out vss"), "not a valid resistor instance line"),
}


@pytest.mark.parametrize("bench", ["ac", "swing", "offset", "psrr", "noise"])
def test_bench_without_an_ota_prints_no_figure(tmp_path, bench):
    print(f"{bench} bench: no OTA gives an error and no figure")
    found, output = run_bench(tmp_path, bench, 1.8, network(), check=False)
    assert "unknown subckt" in output
    assert found == {}, output


@pytest.mark.parametrize("broken", ["missing", "unparsed", "ignored"])
def test_loop_bench_without_a_sound_ota_prints_no_margin(tmp_path, broken):
    description, extra, error = BROKEN[broken]
    print(f"loop bench: {description} gives an error and no pm_deg")
    found, output = run_bench(tmp_path, "loop", 1.8, extra + network(), check=False)
    assert error in output
    assert "pm_deg" not in found, output
