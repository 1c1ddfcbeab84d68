"""Study runs against hand figures"""

import cmath
import math
import pathlib
import shutil
import subprocess

import pytest

from cases.study_runs import figures, run_study
from cases.switch_bench import run_switch_bench
from hoist.loop import resolution
from hoist.netlist import render
from hoist.primitives import tgate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CHOSEN = "a_one"
TOPOLOGY_FIGURES = (
    "pair_margin_v tail_margin_v output_margin_v gain_db gain_min_db pm_reset_deg pm_hold_deg pm_integrate_deg "
    "pm_deg gain_margin_db crossover_integrate_mhz psrr_1mhz_db psrr_100khz_db pair_gm_us output_gm_us cc_pf cs_pf "
    "vn_4k_uv vn_8k_uv vn_500k_uv vn_sampled_uv vn_sampled_pair_uv pair_channel_nv vn_switches_uv ktc_term_uv "
    "sampled_term_uv band_term_uv converter_uv converter_bits idd_ua offset_mv pair_area_um2 mirror_area_um2"
).split()
SETTLE_FIGURES = ["settle_ns", "settle_flat_ns", "droop_uv_per_us"]
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def review(tmp_path_factory):
    code, text = run_study("review", tmp_path_factory.mktemp("review"))
    assert code == 0, text
    return figures(text)


def test_noise_total_equals_its_own_integral(review):
    print("studies: the noise total matches the integral of its spectrum")
    assert review["vn_8k_uv"] == pytest.approx(review["vn_8k_check_uv"], rel=0.01)


def test_noise_band_ratio_is_that_of_flicker_noise(review):
    print("studies: halving the band keeps the noise near the flicker-only ratio")
    flicker_only = math.sqrt(math.log(4000) / math.log(8000))
    thermal_only = math.sqrt(3999 / 7999)
    ratio = review["vn_4k_uv"] / review["vn_8k_uv"]
    assert abs(ratio - flicker_only) < 0.05
    assert abs(ratio - thermal_only) > 0.15


def test_supply_rejection_matches_the_miller_current_estimate(review):
    print("studies: supply rejection at 1 MHz is gm1 over the current through Cc")
    hand = 20 * math.log10(review["pair_gm_us"] * 1e-6 / (2 * math.pi * 1e6 * 1e-12))
    assert review["psrr_1mhz_db"] == pytest.approx(hand, abs=1.0)
    assert review["psrr_100khz_db"] - review["psrr_1mhz_db"] == pytest.approx(20, abs=1.0)


def test_finger_conductance_predicts_the_switch(tmp_path):
    print("studies: finger conductances add up to the resistance of tgate_l at ss_cold")
    code, text = run_study("switch_sizing", tmp_path / "fingers")
    assert code == 0, text
    fingers = figures(text)
    predicted = 1e6 / (6 * 4 * fingers["nfet_us_per_um_at_4"] + 19 * 2 * fingers["pfet_us_per_um_at_2"])

    # Run the switch bench on the schematic at the same corner and level
    netlist = render("tgate.spice.j2", name="tgate_l", **tgate.devices("l"))
    models = (tmp_path / "fingers" / "models.spice").read_text()
    measured = run_switch_bench(tmp_path, 1.71, models + ".temp -40\n" + netlist,
                                sweep="dc vlevel 0.94 0.94 0.01")["ron_max_ohm"]
    assert measured == pytest.approx(predicted, rel=0.02)


def candidate_name(size):
    """Name of a reset switch candidate of the drawn sizes of a tgate"""
    (n_fingers, n_width), (p_fingers, p_width), length = tgate.SIZES[size]
    return f"n{n_fingers}x{n_width // 1000}_p{p_fingers}x{p_width // 1000}_l{length}"


def test_reset_switch_candidates_read_as_the_library_cells(tmp_path):
    print("studies: reset switch candidates of the sizes of tgate_l and tgate_long match those cells at ss_cold")
    shutil.copytree(ROOT / "studies" / "reset_switch", tmp_path / "reset_switch")
    (tmp_path / "reset_switch" / "decks").write_text("on ss_cold 30\n")
    code, text = run_study(tmp_path / "reset_switch", tmp_path / "run")
    assert code == 0, text
    found = figures(text)
    for size in ("l", "long"):
        assert found[f"ron_max_ohm_{candidate_name(size)}"] == pytest.approx(found[f"ron_max_ohm_tgate_{size}"],
                                                                          rel=1e-4)


def test_reset_switch_decks_sweep_the_same_candidates():
    print("studies: both decks of the reset switch study sweep the same candidate list")
    folder = ROOT / "studies" / "reset_switch"
    lists = [[line for line in (folder / deck).read_text().splitlines() if line.startswith("set ")]
             for deck in ("on.sp", "off.sp")]
    assert lists[0] == lists[1] and len(lists[0]) > 5
    assert candidate_name("long") in " ".join(lists[0])


def test_study_without_deck_list_fails(tmp_path):
    print("studies: a study folder without its list of decks is refused")
    (tmp_path / "empty").mkdir()
    code, text = run_study(tmp_path / "empty", tmp_path / "out")
    assert code != 0 and "no list of decks" in text


BROKEN_STUDIES = {
    "short": ("one tt 2\n", "* one figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 1\nprint x\n.endc\n.end\n",
              "printed 1 of 2 figures"),
    "broken": ("one tt 1\n", "* unknown cell\nx1 a b nosuchcell\n.end\n", "ngspice failed on one"),
    "script": ("one tt 1\n", "* script error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 1\nprint x\n"
               "let y = nosuchvector\n.endc\n.end\n", "ngspice reported an error on one"),
}


@pytest.mark.parametrize("name", BROKEN_STUDIES)
def test_broken_study_fails(tmp_path, name):
    print(f"studies: the {name} study fails with a clear message")
    decks, deck, message = BROKEN_STUDIES[name]
    study = tmp_path / name
    study.mkdir()
    (study / "decks").write_text(decks)
    (study / "one.sp").write_text(deck)
    code, text = run_study(study, tmp_path / "out")
    assert code != 0 and message in text, text


@pytest.mark.parametrize("hook, name, message", [("osdi", "nomodel", "no compiled model nomodel in build/model"),
                                                  ("card", "models/nocard_CORNER.spice", "no card")])
def test_study_naming_a_missing_model_or_card_fails(tmp_path, hook, name, message):
    print(f"studies: a study whose {hook} file names {name}, which does not exist, fails")
    study = tmp_path / "hooked"
    study.mkdir()
    (study / "decks").write_text("one tt 1\n")
    (study / "one.sp").write_text("* one figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 1\nprint x\n.endc\n.end\n")
    (study / hook).write_text(name + "\n")
    code, text = run_study(study, tmp_path / "out")
    assert code != 0 and message in text, text


@pytest.fixture(scope="module")
def topology(tmp_path_factory):
    print(f"studies: OTA topology, {CHOSEN} and its settling at tt")
    out = tmp_path_factory.mktemp("ota")
    shutil.copytree(ROOT / "studies" / "ota_topology", out / "ota_topology")
    decks = f"{CHOSEN} tt {len(TOPOLOGY_FIGURES)}\n{CHOSEN}_settle tt {len(SETTLE_FIGURES)}\n"
    (out / "ota_topology" / "decks").write_text(decks)
    code, text = run_study(out / "ota_topology", out / "run")
    assert code == 0, text
    return figures(text)


def test_topology_deck_prints_every_figure(topology):
    print("studies: the chosen candidate's decks print every figure, each a finite number")
    assert sorted(topology) == sorted(TOPOLOGY_FIGURES + SETTLE_FIGURES)
    assert all(math.isfinite(value) for value in topology.values())


def test_least_margin_and_least_gain_are_the_least(topology):
    print("studies: the least phase margin and the least gain are no larger than any of theirs")
    networks = [topology[f"pm_{name}_deg"] for name in ("reset", "hold", "integrate")]
    assert topology["pm_deg"] == min(networks)
    assert topology["gain_min_db"] <= topology["gain_db"]


def test_supply_rejection_matches_the_miller_current_estimate_of_a(topology):
    print("studies: supply rejection of topology A at 1 MHz is near gm1 over the current through Cc")
    hand = 20 * math.log10(topology["pair_gm_us"] * 1e-6 / (2 * math.pi * 1e6 * topology["cc_pf"] * 1e-12))
    assert topology["psrr_1mhz_db"] == pytest.approx(hand, abs=1.0)


def test_converter_noise_matches_the_loop_model(topology):
    print("studies: the deck's converter noise equals the loop model's from the same three terms")
    capacitance = topology["cs_pf"] * 1e-12
    ktc = resolution.ktc_uv(capacitance, 27.0) * resolution.noise_gain(128)
    assert topology["ktc_term_uv"] == pytest.approx(ktc, rel=1e-3)
    total = resolution.input_noise_uv(128, capacitance, 27.0, band_uv=topology["vn_4k_uv"],
                                      sampled_uv=topology["vn_sampled_uv"])
    assert topology["converter_uv"] == pytest.approx(total, rel=1e-3)
    assert topology["converter_bits"] == pytest.approx(resolution.noise_bits(total), abs=1e-3)


def test_sampled_pair_noise_beside_the_one_pole_figure(topology):
    print("studies: the pair's sampled noise is the one-pole figure of its own channel noise, within 30 %")
    crossover = topology["crossover_integrate_mhz"] * 1e6
    density = (topology["pair_channel_nv"] * 1e-9) ** 2
    one_pole = math.sqrt(2 * density * 1.57 * crossover) * 1e6
    assert 1.0 < topology["vn_sampled_pair_uv"] / one_pole < 1.3
    assert topology["vn_sampled_uv"] > topology["vn_sampled_pair_uv"]


def test_pair_channel_noise_beside_8kt_over_3gm(topology):
    print("studies: the kit's channel noise of a pair device lies 1.2 to 1.8 times above 8kT/3gm1 in rms")
    long_channel = math.sqrt(8 * BOLTZMANN * 300.15 / (3 * topology["pair_gm_us"] * 1e-6)) * 1e9
    assert 1.2 < topology["pair_channel_nv"] / long_channel < 1.8


def test_settling_of_a_one_pole_transconductor(tmp_path):
    print("studies: the settle deck on a one-pole transconductor of 100 uS against 9.21 time constants")
    shutil.copytree(ROOT / "studies" / "ota_topology", tmp_path / "ota_topology")
    shutil.copy(CASES / "one_pole_ota.spice", tmp_path / "ota_topology" / "ota_a.spice")
    (tmp_path / "ota_topology" / "decks").write_text(f"a_one_settle tt {len(SETTLE_FIGURES)}\n")
    code, text = run_study(tmp_path / "ota_topology", tmp_path / "run")
    assert code == 0, text

    # Take beta and the load of the drawn capacitors alone; the switches' resistance and capacitance add the rest
    beta = 2.0 / 3.0
    load = 1e-12 + 2e-12 * (1 - beta)
    hand = load / (beta * 100e-6) * math.log(0.6 / 60e-6) * 1e9
    assert 1.0 < figures(text)["settle_ns"] / hand < 1.25


# Stand-ins whose worst element comes first or last

NETWORKS = ("reset", "hold", "integrate")
LEVELS = [round(0.3 + 0.1 * step, 1) for step in range(13)]
TAIL_DRAIN = 0.7
STAND_INS = {
    "first": {"file": "worst_first_ota.spice", "network": "reset", "tilt": 0.2, "level": 0.3, "device": "xm1",
              "drains": {"xm1": 0.5, "xm2": 0.9}},
    "last": {"file": "worst_last_ota.spice", "network": "integrate", "tilt": -0.3, "level": 1.5, "device": "xm2",
             "drains": {"xm1": 0.9, "xm2": 0.5}},
}
SLOW_STEPS = {"first": "slow_first_step_ota.spice", "last": "slow_last_step_ota.spice"}


def run_with_stand_in(folder, stand_in, decks):
    """Run the OTA topology study with a stand-in from tests/cases in place of ota_a.spice"""
    shutil.copytree(ROOT / "studies" / "ota_topology", folder / "ota_topology")
    shutil.copy(CASES / stand_in, folder / "ota_topology" / "ota_a.spice")
    (folder / "ota_topology" / "decks").write_text(decks)
    code, text = run_study(folder / "ota_topology", folder / "run")
    assert code == 0, text
    return figures(text)


@pytest.fixture(scope="module", params=list(STAND_INS))
def worst_stand_in(request, tmp_path_factory):
    order = request.param
    print(f"studies: the bench deck on the stand-in with its worst figures {order}")
    folder = tmp_path_factory.mktemp(f"worst_{order}")
    return order, run_with_stand_in(folder, STAND_INS[order]["file"], f"{CHOSEN} tt {len(TOPOLOGY_FIGURES)}\n")


def pole(frequency, resistance, capacitance):
    return 1 / (1 + 2j * math.pi * frequency * resistance * capacitance)


def hand_margin(loop):
    """Phase margin of a loop gain whose magnitude falls through one between 1 kHz and 1 GHz"""
    low, high = 1e3, 1e9
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


# Take ideal switches and the drawn Cf of 2 pF and Cs of 1 pF. Each loop sits at 0.9 V, where the
# stage resistance is 10 MOhm, so the DC gain is 1000 for either stand-in.
def hand_margins(order):
    feedback, sampling = 2e-12, 1e-12
    if order == "first":
        # Drive every network from the stand-in's 10 Ohm output, so that the feedback alone differs
        betas = {"reset": 1.0, "hold": feedback / (feedback + 2e-12),
                 "integrate": feedback / (feedback + sampling + 2e-12)}
        return {network: hand_margin(lambda f, beta=beta: 1000 * beta * pole(f, 10e6, 8e-12) * pole(f, 1e3, 66e-12)
                                     * pole(f, 1e3, 0.8e-12))
                for network, beta in betas.items()}

    # Load the transconductor with 1 pF, and with Cf in series with Cs in the integration network
    betas = {"reset": 1.0, "hold": 1.0, "integrate": feedback / (feedback + sampling)}
    loads = {"reset": 1e-12, "hold": 1e-12, "integrate": 1e-12 + feedback * sampling / (feedback + sampling)}
    return {network: hand_margin(lambda f, beta=betas[network], load=loads[network]:
                                 1000 * beta * pole(f, 10e6, load) * pole(f, 5e3, 45e-12) / pole(f, 1e3, 45e-12)
                                 * pole(f, 1e3, 1.6e-12) ** 2)
            for network in NETWORKS}


def hand_gain_db(tilt, level):
    resistance = 10e6 * (1 - 1.5 * (level - 0.9) ** 2 + tilt * (level - 0.9))
    return 20 * math.log10(100e-6 * resistance)


def test_least_phase_margin_in_either_order(worst_stand_in):
    order, found = worst_stand_in
    worst = STAND_INS[order]["network"]
    hand = hand_margins(order)[worst]
    others = {network: found[f"pm_{network}_deg"] for network in NETWORKS if network != worst}
    print(f"studies: the {worst} network's {hand:.2f} deg by hand is the least margin, against {others}")
    assert found["pm_deg"] == pytest.approx(hand, abs=1.0)
    assert found["pm_deg"] == found[f"pm_{worst}_deg"]
    assert all(abs(margin - hand) > 3.0 for margin in others.values())


def test_least_gain_in_either_order(worst_stand_in):
    order, found = worst_stand_in
    tilt, worst = STAND_INS[order]["tilt"], STAND_INS[order]["level"]
    gains = {level: hand_gain_db(tilt, level) for level in LEVELS}
    others = [gain for level, gain in gains.items() if level != worst]
    print(f"studies: the gain of {gains[worst]:.3f} dB by hand at {worst} V is the least, "
          f"against {min(others):.3f} dB or more at the other levels")
    assert found["gain_min_db"] == pytest.approx(gains[worst], abs=0.01)
    assert min(others) > gains[worst] + 1.0
    assert found["gain_db"] == pytest.approx(gains[0.9], abs=0.01)


# The tail device xm5 shares gate, source and body with the pair, and the kit's saturation
# voltage moves by microvolts between these drains, so xm5 lends the pair its vdsat.
def test_lesser_pair_margin_in_either_order(worst_stand_in):
    order, found = worst_stand_in
    worst = STAND_INS[order]["device"]
    saturation = TAIL_DRAIN - found["tail_margin_v"]
    margins = {device: drain - saturation for device, drain in STAND_INS[order]["drains"].items()}
    other = next(device for device in margins if device != worst)
    print(f"studies: {worst}'s drain-source margin of {margins[worst]:.4f} V by hand is the lesser, "
          f"against {margins[other]:.4f} V of {other}")
    assert found["pair_margin_v"] == pytest.approx(margins[worst], abs=2e-3)
    assert margins[other] > margins[worst] + 0.1


@pytest.mark.parametrize("order", SLOW_STEPS)
def test_worst_settling_in_either_order(tmp_path, order):
    print(f"studies: the settle deck on a transconductor halved to 50 uS in the {order} of four held steps")
    found = run_with_stand_in(tmp_path, SLOW_STEPS[order], f"{CHOSEN}_settle tt {len(SETTLE_FIGURES)}\n")

    # Take beta and the load of the drawn capacitors alone; the switches' resistance and capacitance add the rest
    beta = 2.0 / 3.0
    load = 1e-12 + 2e-12 * (1 - beta)
    slow, fast = (load / (beta * gm) * math.log(0.6 / 60e-6) * 1e9 for gm in (50e-6, 100e-6))
    assert 1.0 < found["settle_ns"] / slow < 1.25
    assert 1.25 * fast < slow


def test_loop_gain_probe_on_a_loop_of_known_gain(tmp_path):
    print("studies: voltage and current injection give the loop gain of a known loop at 1 MHz")
    shutil.copy(CASES / "loop_probe.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "loop_probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    impedance = 1 / (1 / 100e3 + 1 / 20e3 + 2j * math.pi * 1e6 * 1e-12)
    expected = 1e-3 * impedance * 0.5
    assert found["loop_real"] == pytest.approx(expected.real, rel=1e-4)
    assert found["loop_imag"] == pytest.approx(expected.imag, rel=1e-4)


CORNER_DECK = """* Corner of the models
.include models.spice
vsupply vdd 0 {vdd}
btemperature celsius 0 v=temper
vdrive drive 0 dc 0 ac 1
vsense sense 0 dc 0
xunit sense drive sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.control
op
let supply_v = v(vdd)
let celsius_c = v(celsius)
print supply_v
print celsius_c
ac lin 1 1meg 1meg
let unit_ff = imag(i(vsense)) / (2 * pi * 1e6) * 1e15
print unit_ff
.endc
.end
"""


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    print("studies: the runner sets supply, temperature and MiM corner of tt, ss_cold and ff_hot")
    study = tmp_path_factory.mktemp("corners") / "corners"
    study.mkdir()
    (study / "unit.sp").write_text(CORNER_DECK)
    (study / "decks").write_text("unit tt 3\nunit ss_cold 3\nunit ff_hot 3\n")
    code, text = run_study(study, study.parent / "out")
    assert code == 0, text
    return [figures(part) for part in text.split("study: corners: unit at ")[1:]]


def test_corners_of_the_specification(corners):
    typical, slow, fast = corners
    assert (typical["supply_v"], typical["celsius_c"]) == (1.8, 27.0)
    assert (slow["supply_v"], slow["celsius_c"]) == (1.71, -40.0)
    assert (fast["supply_v"], fast["celsius_c"]) == (1.89, 125.0)
    assert typical["unit_ff"] == pytest.approx(124.82, abs=0.01)
    assert slow["unit_ff"] > typical["unit_ff"] * 1.05
    assert fast["unit_ff"] < typical["unit_ff"] * 0.95


def test_unknown_corner_fails(tmp_path):
    print("studies: a deck at a corner that the kit does not have fails")
    study = tmp_path / "nocorner"
    study.mkdir()
    (study / "unit.sp").write_text(CORNER_DECK)
    (study / "decks").write_text("unit nokit 3\n")
    code, text = run_study(study, tmp_path / "out")
    assert code != 0 and "ngspice failed on unit" in text, text


# Limits of a study

LIMIT_DECK = "* one figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 2.5\nprint x\n.endc\n.end\n"


@pytest.mark.parametrize("limit, message", [
    ("x at_most 2.5", "x = 2.500000e+00 at tt is within its limit of 2.5"),
    ("x at_most 2.49", "x = 2.500000e+00 at tt is above its limit of 2.49"),
    ("y at_most 2.5", "one printed no y at tt"),
    ("x below 2.5", "garbled limit line 'x below 2.5'"),
    ("x at_most two", "garbled limit line 'x at_most two'"),
], ids=["at", "just-past", "missing", "garbled-bound", "garbled-value"])
def test_study_holds_its_limits(tmp_path, limit, message):
    print(f"studies: a study with the limit '{limit}' on a figure of 2.5")
    study = tmp_path / "bounded"
    study.mkdir()
    (study / "decks").write_text("one tt 1\n")
    (study / "one.sp").write_text(LIMIT_DECK)
    (study / "limits").write_text(limit + "\n")
    code, text = run_study(study, tmp_path / "out")
    assert message in text, text
    assert (code == 0) == message.endswith("within its limit of 2.5"), text
