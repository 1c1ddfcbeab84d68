"""Accumulator netlist and its settle figures against hand figures"""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from cases.bench_runs import SPICE_INIT, run_bench
from cases.study_runs import figures, run_study
from hoist import settle
from hoist.blocks import accumulator, ota
from hoist.build import benches, cells
from hoist.primitives import cap_array, tgate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
MODELS = f".lib {COMBINED}/sky130.lib.spice tt\n"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
PIN_TABLE = ["vdd", "vss", "ibias", "vin", "vdac", "vcm", "out", "phi1", "phi1_b", "phi2", "phi2_b",
             "phi1d", "phi1d_b", "phi2d", "phi2d_b", "rst", "rst_b"]


def body():
    """Instance lines of the accumulator subcircuit"""
    text = re.search(r"^\.subckt accumulator [^\n]*\n(.*?)^\.ends", accumulator.netlist(), re.M | re.S).group(1)
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def library():
    """Schematic netlists of the accumulator and the cells inside it"""
    found = {cell.name: netlist for cell, netlist in cells()}
    found[ota.NAME] = ota.netlist()
    return "".join(found[name] for name in accumulator.cells()) + accumulator.netlist()


# Netlist

def test_accumulator_has_the_pins_of_the_pin_table():
    print("accumulator: the subcircuit's pins are those of the pin table, in its order")
    header = re.search(r"^\.subckt accumulator (.*)$", accumulator.netlist(), re.M).group(1)
    assert header.split() == PIN_TABLE


def test_switches_and_capacitors_sit_where_the_phases_need_them():
    print("accumulator: top plate to vcm on phi1 and to the virtual ground on phi2, each with b on it, bottom plate to vin on "
          "phi1d and to vdac on phi2d, reset across Cf on rst")
    switches = {tuple(words[1:5]): words[-1] for words in body() if words[-1].startswith("tgate")}
    assert switches == {("vcm", "top", "phi1", "phi1_b"): "tgate_l", ("top", "sum", "phi2", "phi2_b"): "tgate_l",
                        ("bottom", "vin", "phi1d", "phi1d_b"): "tgate_l",
                        ("bottom", "vdac", "phi2d", "phi2d_b"): "tgate_l",
                        ("sum", "out", "rst", "rst_b"): "tgate_long"}
    array, = [words for words in body() if words[-1].startswith("cap_array")]
    assert array[1:] == ["top", "bottom", "sum", "out", "vss", "cap_array_l"]
    amplifier, = [words for words in body() if words[-1] == ota.NAME]
    assert amplifier[1:-1] == ["vdd", "vss", "ibias", "vcm", "sum", "out"]


def test_cs_is_eight_units_and_cf_sixteen():
    print("accumulator: Cs is the 8-unit group of cap_array_l and Cf its 16-unit group, so a1 = 0.5")
    assert cap_array.count(accumulator.CAPACITORS, "a") == 8
    assert cap_array.count(accumulator.CAPACITORS, "b") == 16
    assert accumulator.gain() == 0.5


def test_accumulator_holds_only_library_cells():
    print("accumulator: every element is a library cell, with no ideal element and no m=")
    for words in body():
        assert words[0][0] == "x" and words[-1] in accumulator.cells(), words
        assert not any(word.startswith("m=") for word in words)



# The schematic gives every switch finger its drawn junctions, whose leakage the extraction shows at the hot corners
def test_schematic_switch_devices_carry_their_junctions():
    print("accumulator: every device of the schematic tgate_l gives its drain and source areas and perimeters")
    netlist = next(text for cell, text in cells() if cell.name == accumulator.SWITCH)
    devices = [line.split() for line in netlist.splitlines() if line.startswith("x")]
    assert devices
    for words in devices:
        keys = {word.split("=")[0] for word in words if "=" in word}
        assert {"ad", "as", "pd", "ps"} <= keys, words


# One-point comparisons at tt on the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    print("accumulator: settle, ac and loop benches and the OTA's operating point at tt on the schematic")
    found = {}
    for bench in ("settle", "ac", "loop"):
        values, output = run_bench(tmp_path_factory.mktemp(bench), bench, 1.8, MODELS + library())
        found.update({f"{bench}.{name}": value for name, value in values.items()})
    out = tmp_path_factory.mktemp("point")
    shutil.copytree(os.path.join(ROOT, "studies", "ota_point"), out / "ota_point")
    (out / "ota_point" / "decks").write_text("point tt 38\n")
    code, text = run_study(out / "ota_point", out / "run")
    assert code == 0, text
    found.update({f"point.{name}": value for name, value in figures(text).items()})
    return found


INPUT_DECK = """* OTA input capacitance with its output held, and one MiM unit
.include library.spice
vsupply vdd 0 1.8
ibias vdd bias 5u
vinp inp 0 0.9
xdut vdd 0 bias inp inn out ota
* The servo sets the DC level of inn from the output, and 1 F holds both still in AC
lservo out servo 1g
cservo servo 0 1
vdrive servo inn dc 0 ac 1
cheld out 0 1
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.control
op
ac lin 1 1meg 1meg
let input_pf = -imag(i(vdrive)) / (2 * pi * 1e6) * 1e12
let unit_pf = -imag(i(vunit)) / (2 * pi * 1e6) * 1e12
print input_pf
print unit_pf
.endc
.end
"""


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    print("accumulator: the OTA's input capacitance and a MiM unit at tt, at 1 MHz")
    folder = tmp_path_factory.mktemp("input")
    (folder / "library.spice").write_text(MODELS + ota.netlist())
    (folder / "input.sp").write_text(INPUT_DECK)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", "input.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


# The point study feeds its 5 uA of ibias from vdd, as the settle bench does, so its supply current holds both
def test_supply_current_is_the_ota_operating_point_and_the_bias(schematic):
    hand = schematic["point.idd_ua"]
    print(f"accumulator: idd_ua of {schematic['settle.idd_ua']:.2f} uA against {hand:.2f} uA into vdd at the "
          f"OTA's operating point with its 5 uA of ibias")
    assert schematic["settle.idd_ua"] == pytest.approx(hand, rel=0.02)


def test_gain_error_is_one_over_a_beta(schematic, capacitances):
    unit = capacitances["unit_pf"]
    sample = cap_array.count(accumulator.CAPACITORS, "a") * unit
    feedback = cap_array.count(accumulator.CAPACITORS, "b") * unit
    beta = feedback / (feedback + sample + capacitances["input_pf"])
    gain = 10 ** (schematic["ac.gain_db"] / 20)
    hand = -100 / (gain * beta)
    print(f"accumulator: a1_err_pct of {schematic['settle.a1_err_pct']:.4f} % against -1/(A beta) = {hand:.4f} % "
          f"with A of {schematic['ac.gain_db']:.2f} dB, Cin of {capacitances['input_pf']:.3f} pF and beta of "
          f"{beta:.3f}")
    assert 0.75 <= schematic["settle.a1_err_pct"] / hand <= 1.25


def test_settling_is_the_slew_and_nine_time_constants(schematic):
    rate = schematic["point.tail_id_ua"] / schematic["point.cc_pf"]
    slew = accumulator.gain() * settle.FULL_SCALE / rate * 1e3
    constant = 1e3 / (2 * math.pi * schematic["loop.crossover_integrate_mhz"])
    hand = slew + math.log(0.6 / settle.BAND) * constant
    print(f"accumulator: settle_ns of {schematic['settle.settle_ns']:.1f} ns against {slew:.1f} ns of slew at "
          f"{rate:.2f} V/us and 9.2 times {constant:.1f} ns, {hand:.1f} ns")
    assert 0.6 <= schematic["settle.settle_ns"] / hand <= 1.2


# Leak study on the schematic

UNIT_DECK = """* One MiM unit at the corner
.include models.spice
vdrive drive 0 dc 0 ac 1
vsense sense 0 dc 0
xunit sense drive sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.control
ac lin 1 1meg 1meg
let unit_pf = imag(i(vsense)) / (2 * pi * 1e6) * 1e12
print unit_pf
.endc
.end
"""


def schematic_study(tmp_path_factory, name, decks, extra=None, reset=accumulator.RESET):
    """A study run with the accumulator's cells on their schematic in place of their extraction"""
    out = tmp_path_factory.mktemp(name)
    study = out / name
    shutil.copytree(os.path.join(ROOT, "studies", name), study)
    (study / "extracted").unlink()
    (study / "extracted.spice").write_text(library().replace(accumulator.netlist(), ""))
    if (study / "cells").exists():
        (study / "cells").unlink()
        netlist = accumulator.netlist().replace(f" {accumulator.RESET}\n", f" {reset}\n")
        (study / "library.spice").write_text(netlist)
    for file, text in (extra or {}).items():
        (study / file).write_text(text)
    (study / "decks").write_text(decks)

    # Render the bench decks here, since a clean checkout has no build/benches before the build
    if (study / "benches").exists():
        rendered = out / "benches"
        benches(os.path.join(ROOT, "benches"), rendered)
        for bench in (study / "benches").read_text().split():
            (out / "run").mkdir(exist_ok=True)
            shutil.copy(rendered / f"{bench}.sp", out / "run" / f"{bench}.bench")
        (study / "benches").unlink()
    code, text = run_study(study, out / "run")
    assert code == 0, text
    return {tuple(part.split()[0:3:2]): figures(part) for part in text.split(f"study: {name}: ")[1:] if " at " in part}


# Take tgate_l as the reset switch here, since its channel leak at 1.5 V is large enough to read
@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    print("accumulator: the settle bench at ff_hot with tgate_l as the reset switch and the cells on their schematic")
    return schematic_study(tmp_path_factory, "accumulator_settle", "settle ff_hot 17\n",
                           reset="tgate_l")["settle", "ff_hot"]


# Sweep the output over the levels where the settle bench holds it, since the switch's leak rises steeply with them
@pytest.fixture(scope="module")
def leaks(tmp_path_factory, hot):
    print("accumulator: the droop study's integration network at tt and ff_hot with the cells on their schematic")
    low, high = hot["held_low_v"], hot["held_high_v"]
    deck = (pathlib.Path(ROOT) / "studies" / "droop" / "integrate.sp").read_text()
    deck = deck.replace("dc voutput 0.3 1.5 0.6", f"dc voutput {low:.6f} {high:.6f} {(high - low) / 2:.6f}")
    return schematic_study(tmp_path_factory, "droop", "integrate tt 24\nintegrate ff_hot 24\nunit ff_hot 1\n",
                           {"unit.sp": UNIT_DECK, "integrate.sp": deck})


# ngspice puts gmin across each junction, and a switch terminal meets one junction of every finger. The network's own
# leak, its drawn junctions' included, is what it draws with gmin lowered, 0.05 pA at tt, which the last check bounds
def test_default_gmin_gives_the_droop_at_tt(leaks):
    typical = leaks["integrate", "tt"]
    (switch_n, _), (switch_p, _), _ = tgate.SIZES["l"]
    (reset_n, _), (reset_p, _), _ = tgate.SIZES["long"]
    junctions = 3 * (switch_p - switch_n) + (reset_p - reset_n)
    hand = junctions * 1e-12 * 0.9 * 1e12
    print(f"accumulator: {typical['gmin_total_mid_pa']:.2f} pA into the virtual ground with the default gmin, "
          f"against {junctions} more pfet junctions to vdd than nfet junctions to vss at 0.9 V through 1 pS, "
          f"{hand:.2f} pA, and {typical['total_mid_pa']:.3f} pA with gmin lowered")
    assert typical["gmin_total_mid_pa"] == pytest.approx(hand, rel=0.02)
    for level in ("low", "mid", "high"):
        assert abs(typical[f"total_{level}_pa"]) < 0.02 * typical["gmin_total_mid_pa"]


# Compare the change from the low to the high level, the reset switch's channel. The junctions on the virtual ground
# leak at ff_hot too, but they sit at 0.9 V whatever the output level, so their current drops out of the difference
@pytest.mark.xfail(raises=AssertionError, strict=True, reason="listed in signoff/pending as hoist:miss:droop_leak_ff_hot")
def test_leak_study_matches_the_settle_bench_droop(leaks, hot):
    feedback = cap_array.count(accumulator.CAPACITORS, "b") * leaks["unit", "ff_hot"]["unit_pf"]
    hold = leaks["integrate", "ff_hot"]
    current = hold["tgate_l_reset_high_pa"] - hold["tgate_l_reset_low_pa"]
    droop = -current / feedback
    bench = hot["droop_high_uv_us"] - hot["droop_low_uv_us"]
    print(f"accumulator: at ff_hot tgate_l passes {current:.1f} pA more into the virtual ground at "
          f"{hot['held_high_v']:.4f} V than at {hot['held_low_v']:.4f} V, over Cf of {feedback:.3f} pF "
          f"{droop:.2f} uV/us, against {bench:.2f} uV/us in the settle bench")
    assert bench == pytest.approx(droop, rel=0.05)
