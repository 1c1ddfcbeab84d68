"""Study runs against hand figures"""

import math
import pathlib
import re
import subprocess

import pytest

from cases.switch_bench import run_switch_bench
from hoist.netlist import render
from hoist.primitives import tgate

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "studies" / "run.sh"


def run_study(study, out):
    result = subprocess.run(["bash", str(RUNNER), str(study), str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^([a-z0-9_]+) += +(\S+)$", text, re.M)}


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


def test_study_without_deck_list_fails(tmp_path):
    print("studies: a study folder without its list of decks is refused")
    (tmp_path / "empty").mkdir()
    code, text = run_study(tmp_path / "empty", tmp_path / "out")
    assert code != 0 and "no list of decks" in text


BROKEN_STUDIES = {
    "short": ("one tt 2\n", "* one figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = 1\nprint x\n.endc\n.end\n",
              "printed 1 of 2 figures"),
    "broken": ("one tt 1\n", "* unknown cell\nx1 a b nosuchcell\n.end\n", "ngspice failed on one"),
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
