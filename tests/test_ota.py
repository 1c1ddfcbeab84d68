"""OTA netlist, benches and operating point"""

import math
import pathlib
import re
import shutil

import pytest

from cases.study_runs import figures, run_study
from hoist.blocks import ota
from hoist.build import BENCHES, benches

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
OTA_BENCHES = ("ac", "swing", "loop", "offset", "psrr", "noise")
PHASES = ("phi1", "phi1_b", "phi2", "phi2_b", "phi1d", "phi1d_b", "phi2d", "phi2d_b", "rst", "rst_b")
POINT_FIGURES = 38


def subcircuits(netlist):
    """Body lines of each subcircuit by name"""
    found = {}
    for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S):
        found[name] = [line for line in body.splitlines() if line and not line.startswith("*")]
    return found


def test_ota_has_the_ports_of_the_pin_table():
    print("ota: the subcircuit's ports are vdd vss ibias inp inn out")
    header = re.search(r"^\.subckt ota (.*)$", ota.netlist(), re.M).group(1)
    assert header.split() == ["vdd", "vss", "ibias", "inp", "inn", "out"]


def test_ota_holds_only_kit_devices_and_library_cells():
    print("ota: every element is a kit device or a library cell, with no ideal element and no m= on a library cell")
    found = subcircuits(ota.netlist())
    assert list(found) == ota.cells() + ["ota"]
    for line in found["ota"]:
        words = line.split()
        assert words[0][0] == "x", line
        model = [word for word in words if "=" not in word][-1]
        assert model in KIT | set(ota.cells()), line
        if model in ota.cells():
            assert " m=" not in line


def test_plain_devices_carry_their_drawn_fingers():
    print("ota: each plain device has the drawn finger width, with m for the finger count")
    lines = {line.split()[0]: line for line in subcircuits(ota.netlist())["ota"]}
    for key, (width, count) in ota.fingers().items():
        drawn = [line for line in lines.values() if f" w={width} " in line and f" m={count}" in line]
        assert drawn, key
        assert width * count == pytest.approx(ota.DEVICES[key][0])
    assert ota.fingers()["sink"] == (2.0, 24)
    assert ota.fingers()["output"] == (4.0, 16)


def test_a_device_drawn_at_another_width_is_refused(monkeypatch):
    print("ota: a device whose fingers do not add up to its width is refused")
    monkeypatch.setitem(ota.DEVICES, "tail", (10, ota.BIAS_LENGTH))
    with pytest.raises(ValueError, match="tail is drawn 12.0 um wide"):
        ota.fingers()


def test_miller_capacitor_is_whole_units():
    print(f"ota: Cc is {ota.CC_UNITS} MiM units of 7.75 um from nz to out")
    units = [line for line in subcircuits(ota.netlist())["ota"] if "cap_mim_m3_1" in line]
    assert len(units) == ota.CC_UNITS
    assert all(line.split()[1:3] == ["nz", "out"] and "w=7.75 l=7.75" in line for line in units)


def test_nmos_currents_mirror_one_diode():
    print("ota: every NMOS current source shares the diode's length and gate")
    lines = {line.split()[0]: line.split() for line in subcircuits(ota.netlist())["ota"]}
    sources = [name for name, words in lines.items() if words[2] == "ibias" and words[1] != "vss"]
    assert sorted(sources) == ["xm5", "xm7", "xmb", "xmq", "xms"]
    sizes = {name: dict(word.split("=") for word in lines[name] if "=" in word) for name in sources}
    lengths = {sizes[name]["l"] for name in sources}
    assert lengths == {f"{ota.BIAS_LENGTH}"}
    widths = {name: float(sizes[name]["w"]) * int(sizes[name]["m"]) for name in sources}
    assert widths["xm5"] / widths["xmb"] == 3
    assert widths["xm7"] / widths["xmb"] == 12


@pytest.mark.parametrize("bench", OTA_BENCHES)
def test_ota_bench_takes_every_level_from_the_corner_supply(tmp_path, bench):
    print(f"benches: {bench} ties every phase to vdd or ground and feeds vdd from {{vdd}}")
    benches("benches", tmp_path)
    deck = (tmp_path / f"{bench}.sp").read_text()
    supplies = [line.split() for line in deck.splitlines() if line.startswith("vsupply")]
    assert supplies and all(words[3] in ("{vdd}", "dc") for words in supplies)
    assert all("{vdd}" in words for words in supplies)
    assert not re.search(r"\b1\.[6-9]\d*\b", deck)

    # Phase pins of each integration network
    for line in deck.splitlines():
        words = line.split()
        if words and words[-1] == "integrator" and words[0] != ".subckt":
            assert all(level in ("vdd", "0") for level in words[-1 - len(PHASES):-1]), line


def test_ota_benches_are_rendered_for_the_ota():
    print("benches: the six OTA benches name the cell ota")
    assert all(BENCHES[name][1]["cell"] == "ota" for name in OTA_BENCHES)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    print("studies: OTA operating point at tt")
    out = tmp_path_factory.mktemp("point")
    shutil.copytree(ROOT / "studies" / "ota_point", out / "ota_point")
    (out / "ota_point" / "decks").write_text(f"point tt {POINT_FIGURES}\n")
    code, text = run_study(out / "ota_point", out / "run")
    assert code == 0, text
    return figures(text)


def test_point_deck_visits_every_finger_of_the_pair_and_load():
    print("studies: the point deck's finger lists match the pair and load netlists")
    deck = (ROOT / "studies" / "ota_point" / "point.sp").read_text()
    netlist = subcircuits(ota.netlist())
    pair, load = ota.cells()
    for cell, fingers in ((pair, len(netlist[pair])), (load, len(netlist[load]))):
        instance = "xpair" if cell == pair else "xload"
        listed = re.search(rf"foreach finger ([0-9 ]+)\n  set device = @m\.xdut\.{instance}\.", deck).group(1).split()
        assert listed == [str(index) for index in range(fingers)], cell


def test_point_prints_every_figure(point):
    print(f"studies: the point deck prints {POINT_FIGURES} finite figures")
    assert len(point) == POINT_FIGURES
    assert all(math.isfinite(value) for value in point.values())


def test_point_currents_follow_the_mirror_ratios(point):
    print("studies: tail, sink and pair currents follow 1:3, 1:12 and half the tail within 15 %")
    assert point["tail_id_ua"] == pytest.approx(15, rel=0.15)
    assert point["sink_id_ua"] == pytest.approx(60, rel=0.15)
    assert point["pair_id_ua"] == pytest.approx(point["tail_id_ua"] / 2, rel=0.01)
    assert point["output_id_ua"] == pytest.approx(point["sink_id_ua"], rel=1e-3)


def test_point_gains_match_gm_over_gds(point):
    print("studies: each stage's gain is gm over its output conductance within 0.5 dB")
    first = 20 * math.log10(point["pair_gm_us"] * 1e3 / (point["pair_gds_ns"] + point["load_gds_ns"]))
    second = 20 * math.log10(point["output_gm_us"] * 1e3 / (point["output_gds_ns"] + point["sink_gds_ns"]))
    assert point["first_stage_db"] == pytest.approx(first, abs=0.5)
    assert point["second_stage_db"] == pytest.approx(second, abs=0.5)
    assert point["gain_db"] == pytest.approx(point["first_stage_db"] + point["second_stage_db"], abs=0.01)


def hand_singularities(point):
    """Hand poles and zeros in Hz above the dominant pole: p2, the nulling pole, the mirror pole, and their zeros"""
    cc, c1, load = point["cc_pf"] * 1e-12, point["c1_pf"] * 1e-12, 1e-12
    gm6 = point["output_gm_us"] * 1e-6
    nulling = point["nulling_kohm"] * 1e3
    second = gm6 * cc / (2 * math.pi * (c1 * cc + c1 * load + cc * load))
    zero = 1 / (2 * math.pi * cc * (nulling - 1 / gm6))
    third = 1 / (2 * math.pi * nulling * c1)
    mirror = point["load_gm_us"] * 1e-6 / (2 * math.pi * point["mirror_pf"] * 1e-12)
    return (second, third, mirror), (zero, 2 * mirror)


# The nulling zero lies near the unity-gain frequency and lifts the gain there, which the one-pole figure leaves out
@pytest.mark.xfail(raises=AssertionError, strict=True, reason="listed in signoff/pending as hoist:miss:unity_one_pole")
def test_point_unity_gain_frequency_is_gm1_over_cc(point):
    print("studies: the open-loop unity-gain frequency is gm1 / 2 pi Cc within 5 %")
    hand = point["pair_gm_us"] * 1e-6 / (2 * math.pi * point["cc_pf"] * 1e-12) / 1e6
    print(f"studies: hand {hand:.3f} MHz, simulated {point['unity_mhz']:.3f} MHz")
    assert point["unity_mhz"] == pytest.approx(hand, rel=0.05)


def test_point_unity_gain_frequency_follows_its_poles_and_zero(point):
    print("studies: the open-loop gain of gm1 / 2 pi f Cc with p2, the nulling zero and pole and the mirror doublet "
          "falls to unity at the simulated frequency within 5 %")
    poles, zeros = hand_singularities(point)
    transconductance = point["pair_gm_us"] * 1e-6 / (2 * math.pi * point["cc_pf"] * 1e-12)

    # Bisect the hand gain for unity on a log scale
    low, high = 1e5, 1e9
    for _ in range(60):
        middle = math.sqrt(low * high)
        gain = transconductance / middle * math.prod(math.hypot(1, middle / zero) for zero in zeros)
        gain /= math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if gain > 1 else (low, middle)
    print(f"studies: hand {low / 1e6:.3f} MHz, simulated {point['unity_mhz']:.3f} MHz")
    assert point["unity_mhz"] == pytest.approx(low / 1e6, rel=0.05)


def test_point_dominant_pole_is_the_miller_pole(point):
    print("studies: the first pole is 1 / 2 pi R1 A2 Cc within 10 %")
    first_resistance = 1 / ((point["pair_gds_ns"] + point["load_gds_ns"]) * 1e-9)
    second_gain = 10 ** (point["second_stage_db"] / 20)
    hand = 1 / (2 * math.pi * first_resistance * second_gain * point["cc_pf"] * 1e-12) / 1e3
    assert point["p1_khz"] == pytest.approx(hand, rel=0.10)


def test_point_miller_capacitor_is_its_units(point):
    print(f"studies: cc_pf is {ota.CC_UNITS} units of the 124.8 fF that the kit gives a unit at tt, within 1 %")
    assert point["cc_pf"] == pytest.approx(ota.CC_UNITS * 0.1248, rel=0.01)


def test_point_supply_current_is_the_sum_of_the_branches(point):
    print("studies: idd_ua is ibias, the tail, the second stage and the two replica branches within 5 %")
    replica = 5 + 5 * 10 / 4
    assert point["idd_ua"] == pytest.approx(5 + point["tail_id_ua"] + point["sink_id_ua"] + replica, rel=0.05)


def test_point_phase_at_unity_gain_follows_its_poles_and_zero(point):
    print("studies: the open-loop phase at unity gain is that of p1, p2, the nulling zero and pole and the mirror "
          "doublet within 8 deg")
    unity = point["unity_mhz"] * 1e6
    poles, zeros = hand_singularities(point)
    hand = -90 + math.degrees(sum(math.atan(unity / zero) for zero in zeros) -
                              sum(math.atan(unity / pole) for pole in poles))
    print(f"studies: hand {hand:.1f} deg, simulated {point['unity_phase_deg']:.1f} deg")
    assert point["unity_phase_deg"] == pytest.approx(hand, abs=8)
