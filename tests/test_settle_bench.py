"""Settle bench against stand-ins"""

import math
import os

import pytest

from cases.bench_runs import run_bench
from hoist import settle
from hoist.blocks import accumulator
from hoist.build import benches, cells

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
FIGURES = ["settle_ns", "settle_step", "idd_ua", "droop_low_uv_us", "droop_mid_uv_us", "droop_high_uv_us",
           "held_low_v", "held_mid_v", "held_high_v", "a1_err_pct", "inject_uv", "reset_shift_uv", "bias_v",
           "line_early_uv", "line_late_uv", "line_area_uv_us", "tail_late_uv"]
SAMPLE = 1e-12
FEEDBACK = 2e-12
LOAD = 1e-12
BETA = FEEDBACK / (FEEDBACK + SAMPLE)
EFFECTIVE_LOAD = LOAD + FEEDBACK * (1 - BETA)
DECADES = math.log(0.6 / settle.BAND)


def ota(body):
    """A stand-in OTA whose bias pin only sinks the bias current"""
    return f".subckt ota vdd vss ibias inp inn out\nrbias ibias vss 100k\n{body}\n.ends\n"


def one_pole(gm, extra=""):
    return ota(f"gstage vss out inp inn {gm}\nroutput out vss 1g\n{extra}")


# Switches conduct 1 mS in proportion to their enable, so the edges stay smooth
IDEAL_CELLS = ("".join(f".subckt {name} a b en en_b vdd vss\n"
                       "bswitch a b i = v(a, b) * (1e-12 + 1e-3 * min(max(v(en, vss) / v(vdd, vss), 0), 1))\n.ends\n"
                       for name in (accumulator.SWITCH, accumulator.RESET))
               + f".subckt cap_array_l ta ba tb bb vss\ncsample ta ba {SAMPLE}\ncfeedback tb bb {FEEDBACK}\n.ends\n")


def hand_settle_ns(gm):
    """Linear settling of a one-pole loop into the band from a full-scale step"""
    return EFFECTIVE_LOAD / (BETA * gm) * DECADES * 1e9


def run_ideal(folder, stand_in, netlist=None, replace=None, check=True):
    """The accumulator netlist around a stand-in OTA, ideal switches and ideal capacitors"""
    body = netlist if netlist is not None else accumulator.netlist()
    return run_bench(folder, "settle", 1.8, stand_in + IDEAL_CELLS + body, replace=replace, check=check)


def settle_deck(folder):
    """The rendered settle bench"""
    benches("benches", folder)
    return (folder / "settle.sp").read_text()


def held_window(index):
    """The start and stop of a held step in ns"""
    step = settle.values()["steps"][index]
    return step.start, step.stop


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("settle bench: a one-pole transconductor of 100 uS with ideal switches and capacitors")
    found, output = run_ideal(tmp_path_factory.mktemp("clean"), one_pole("100u"))
    assert sorted(found) == sorted(FIGURES), output
    return found


def test_one_pole_settles_near_its_hand_figure(clean):
    hand = hand_settle_ns(100e-6)
    print(f"settle bench: ideal cells read {clean['settle_ns']:.1f} ns against {hand:.1f} ns by hand")
    assert 1.0 <= clean["settle_ns"] / hand <= 1.25


def test_one_pole_with_the_library_cells(tmp_path):
    hand = hand_settle_ns(100e-6)
    print(f"settle bench: the library switches and cap_array_l around 100 uS against {hand:.1f} ns by hand at tt")
    library = {cell.name: netlist for cell, netlist in cells()}
    extra = (f".lib {COMBINED}/sky130.lib.spice tt\n" + one_pole("100u") + library[accumulator.SWITCH]
             + library[accumulator.RESET] + library["cap_array_l"] + accumulator.netlist())
    found, output = run_bench(tmp_path, "settle", 1.8, extra)
    assert 1.0 <= found["settle_ns"] / hand <= 1.25, output


@pytest.mark.parametrize("sign", [+1, -1])
def test_known_leak_returns_its_slope(tmp_path, clean, sign):
    current = sign * 1e-9
    slope = current / FEEDBACK
    print(f"settle bench: {current * 1e9:+.0f} nA out of the virtual ground reads {slope:+.0f} uV/us at each level")
    found, output = run_ideal(tmp_path, one_pole("100u", f"ileak inn vss dc {current}"))
    for level in settle.DROOP_LEVELS:
        assert found[f"droop_{level}_uv_us"] == pytest.approx(slope, rel=0.02), output
    assert found["settle_ns"] == pytest.approx(clean["settle_ns"], abs=2.0)


def test_bias_line_returns_its_time_and_coupling(tmp_path):
    print("settle bench: a bias line of 20 kOhm and 2 pF, coupled to the output by 20 fF, reads its time constant "
          "and its area by hand")
    resistance, capacitance, coupling = 20e3, 2e-12, 20e-15
    stand_in = (".subckt ota vdd vss ibias inp inn out\n"
                f"rbias ibias vss {resistance}\ncline ibias vss {capacitance}\nccouple ibias out {coupling}\n"
                "gstage vss out inp inn 100u\nroutput out vss 1g\n.ends\n")
    found, output = run_ideal(tmp_path, stand_in)
    time = resistance * (capacitance + coupling)
    share = coupling / (capacitance + coupling)
    step = settle.values()["steps"][settle.values()["line"]["index"]]
    area = share * time * (step.end - step.begin) * 1e12
    measured = 100e-9 / math.log(found["line_early_uv"] / found["line_late_uv"])
    print(f"settle bench: {measured * 1e9:.2f} ns against {time * 1e9:.2f} ns, {found['line_area_uv_us']:.2f} uV us "
          f"against {area:.2f} uV us by hand")
    assert measured == pytest.approx(time, rel=0.01), output
    assert found["line_area_uv_us"] == pytest.approx(area, rel=0.02), output
    assert found["bias_v"] == pytest.approx(5e-6 * resistance, rel=1e-3), output


def test_clean_stand_in_has_no_droop(clean):
    print("settle bench: the clean stand-in drifts by under 1 uV/us at every level")
    for level in settle.DROOP_LEVELS:
        assert abs(clean[f"droop_{level}_uv_us"]) < 1.0


def test_held_levels_are_those_of_the_steps(clean):
    print("settle bench: the clean stand-in ends its held phases within 1 mV of 0.3 V, 0.9 V and 1.5 V")
    for name, level in settle.DROOP_LEVELS.items():
        assert clean[f"held_{name}_v"] == pytest.approx(level, abs=1e-3)


# The two gm values were set from this bench's readings at 63.17 uS and 65.75 uS (400.2 ns and
# 385.1 ns), to land about 2 % either side of 400 ns.
@pytest.mark.parametrize("gm, target", [(64.55e-6, 392.0), (61.92e-6, 408.0)])
def test_settling_either_side_of_the_row(tmp_path, gm, target):
    print(f"settle bench: {gm * 1e6:.2f} uS reads near {target:.0f} ns, {'inside' if target < 400 else 'past'} 400 ns")
    found, output = run_ideal(tmp_path, one_pole(f"{gm}"))
    assert (found["settle_ns"] <= 400) == (target < 400), output
    assert found["settle_ns"] == pytest.approx(target, rel=0.01)


# Halve gm from just before one held step to its end, so that step settles twice as slowly
@pytest.mark.parametrize("index", [0, len(settle.values()["steps"]) - 1])
def test_worst_step_is_found_first_or_last(tmp_path, clean, index):
    start, stop = held_window(index)
    print(f"settle bench: gm halved during held step {index + 1} alone")
    scale = f"vscale scale vss pwl(0 1 {start - 20}n 1 {start - 19}n 0.5 {stop}n 0.5 {stop + 1}n 1)"
    body = f"{scale}\nbstage vss out i = 100u * v(scale, vss) * v(inp, inn)\nroutput out vss 1g"
    found, output = run_ideal(tmp_path, ota(body))
    assert found["settle_step"] == index + 1, output
    assert found["settle_ns"] > 1.3 * clean["settle_ns"]


def test_constant_injection_cancels_in_the_gain_error(tmp_path, clean):
    charge = 3.6e-15
    shift = charge / FEEDBACK * 1e6
    print(f"settle bench: {charge * 1e15:.1f} fC into the virtual ground after every rise of phi2 moves the output "
          f"{shift:.0f} uV a cycle, {shift * 1e-4 / 0.6:.2f} % of one full-scale step")

    # Draw the charge as a 10 ns pulse of current after each rise of phi2
    points = ["0 0"]
    for rise, _ in settle.pulses(settle.SEQUENCE)["phi2"]:
        points += [f"{rise + 2}n 0", f"{rise + 3}n {charge / 10e-9}", f"{rise + 12}n {charge / 10e-9}",
                   f"{rise + 13}n 0"]
    injector = f"iinject sum vss pwl({' '.join(points)})\n.ends"
    netlist = accumulator.netlist().replace(".ends", injector)
    found, output = run_ideal(tmp_path, one_pole("100u"), netlist=netlist)
    assert found["inject_uv"] - clean["inject_uv"] == pytest.approx(shift, rel=0.02), output
    assert found["a1_err_pct"] == pytest.approx(clean["a1_err_pct"], abs=0.002)


def test_bottom_plate_coupling_adds_gain_but_no_injection(tmp_path, clean):
    coupling = 10e-15
    print(f"settle bench: {coupling * 1e15:.0f} fF from the sample bottom plate to the virtual ground adds "
          f"{100 * coupling / SAMPLE:.1f} % to a1 and nothing to inject_uv")
    cells = IDEAL_CELLS.replace(f"cfeedback tb bb {FEEDBACK}", f"cfeedback tb bb {FEEDBACK}\ncplate ba tb {coupling}")
    found, output = run_bench(tmp_path, "settle", 1.8, one_pole("100u") + cells + accumulator.netlist())
    assert found["a1_err_pct"] - clean["a1_err_pct"] == pytest.approx(100 * coupling / SAMPLE, rel=0.05), output
    assert found["inject_uv"] == pytest.approx(clean["inject_uv"], abs=5.0), output


def test_gain_error_of_a_finite_gain(tmp_path):
    gain = 1e3
    print(f"settle bench: a gain of {gain:.0f} reads -1/(A beta) in a1_err_pct")
    found, output = run_ideal(tmp_path, ota(f"gstage vss out inp inn 1m\nroutput out vss {gain / 1e-3}"))
    assert found["a1_err_pct"] == pytest.approx(-100 / (gain * BETA), rel=0.05), output


def test_supply_current_is_the_mean_into_vdd(tmp_path):
    print("settle bench: a stand-in drawing 40 uA from vdd reads 45 uA with the 5 uA bias")
    found, output = run_ideal(tmp_path, one_pole("100u", "rsupply vdd vss 45k"))
    assert found["idd_ua"] == pytest.approx(40 + 5, rel=0.01), output


def test_missing_accumulator_prints_no_figure(tmp_path):
    print("settle bench: a run without the accumulator prints no figure")
    found, output = run_ideal(tmp_path, one_pole("100u"), netlist="", check=False)
    assert not found, output


@pytest.mark.parametrize("phase", ["vphi1 ", "vphi2d_b "])
def test_missing_phase_source_prints_no_figure(tmp_path, phase):
    print(f"settle bench: a run without the source {phase.strip()} prints no figure")
    deck = settle_deck(tmp_path)
    line = next(line for line in deck.splitlines() if line.startswith(phase)).replace("{vdd}", "1.8")
    found, output = run_ideal(tmp_path, one_pole("100u"), replace={line + "\n": ""}, check=False)
    assert not found, output


def test_fixed_phase_level_prints_no_figure(tmp_path):
    print("settle bench: phases at a fixed 1.8 V over a 1.71 V supply print no figure")
    found, output = run_ideal(tmp_path, one_pole("100u"), replace={"vsupply vdd 0 1.8": "vsupply vdd 0 1.71"},
                              check=False)
    assert not found, output
