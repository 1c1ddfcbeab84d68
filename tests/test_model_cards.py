"""Model cards from a sign-off run folder"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from hoist import build, model_cards
from hoist.loop import measured

RUN = pathlib.Path(__file__).resolve().parent / "cases" / "model_cards_run"


@pytest.fixture(scope="module")
def figures():
    return model_cards.read_run(RUN)


@pytest.fixture(scope="module")
def tt(figures):
    return model_cards.parameters(figures["tt"], "tt")


@pytest.fixture(scope="module")
def cards(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cards")
    model_cards.generate(RUN, folder)
    return folder


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def edit(folder, bench, corner, name, value):
    """Set one figure of a bench log, or remove it when value is None"""
    log = folder / "spec" / bench / corner / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} ")]
    if value is not None:
        lines.append(f"{name} = {value}")
    log.write_text("\n".join(lines) + "\n")


# Cards

def test_cards_of_every_corner(cards):
    print("model cards: one card a corner, each naming its generator and the run folder")
    assert sorted(path.name for path in cards.iterdir()) == sorted(f"accumulator_{corner}.spice"
                                                                  for corner in model_cards.CORNERS)
    for corner in model_cards.CORNERS:
        first = (cards / f"accumulator_{corner}.spice").read_text().splitlines()[0]
        assert "python -m hoist.model_cards" in first and str(RUN) in first


def test_drawn_currents():
    print("model cards: the tail mirrors 15 uA and the sink 60 uA from the 5 uA bias, a ratio of 12")
    assert model_cards.tail_current() == pytest.approx(15e-6)
    assert model_cards.sink_current() == pytest.approx(60e-6)
    assert model_cards.sink_ratio() == pytest.approx(12)


def test_capacitors_follow_the_measured_mim(figures, tt):
    print("model cards: Cf and Cc are 16 units of 125 fF each, times Cs as measured over its drawn 1 pF")
    values, _ = tt
    factor = figures["tt"]["cs_pf"] / 1.0
    assert values["feedback_capacitance"] == pytest.approx(2e-12 * factor, rel=1e-9)
    assert values["compensation_capacitance"] == pytest.approx(2e-12 * factor, rel=1e-9)


def test_switches_take_the_switch_benches(figures, tt):
    print("model cards: the signal switches take tgate_l's resistances and the reset switch tgate_long's")
    values, _ = tt
    assert values["switch_worst"] == figures["tt"]["tgate.ron_max_ohm"]
    assert values["switch_low"] == figures["tt"]["tgate.ron_low_ohm"]
    assert values["reset_high"] == figures["tt"]["tgate_long.ron_high_ohm"]
    assert values["reset_worst_level"] == pytest.approx(figures["tt"]["tgate_long.vin_worst_v"])


def test_fit_meets_the_loop_bench(figures, tt):
    print("model cards: the card's amplifier gives the reset and hold networks' margins and crossovers of the bench")
    values, misses = tt
    print("model cards: misses " + ", ".join(f"{name} {miss:+.3f}" for name, miss in misses.items()))
    assert set(misses) == set(model_cards.FIT_TARGETS)
    for name, miss in misses.items():
        assert abs(miss) < (2.5 if name.startswith("pm_") else 1.0)


def test_line_time_by_hand(figures, tt):
    print("model cards: the line's time constant is 100 ns over the log of its early and late reads")
    values, _ = tt
    found = figures["tt"]
    hand = 100e-9 / math.log(found["line_early_uv"] / found["line_late_uv"])
    assert values["line_time"] == pytest.approx(hand, rel=1e-9)
    assert 20e-9 < values["line_time"] < 80e-9


def test_line_coupling_by_hand(figures, tt):
    print("model cards: the coupling's share of the line is its area over tau times the -0.6 V step")
    values, _ = tt
    found = figures["tt"]
    share = values["line_coupling"] / (values["line_coupling"] + values["line_capacitance"])
    hand = found["line_area_uv_us"] * 1e-12 / (values["line_time"] * -0.6)
    assert share == pytest.approx(hand, rel=1e-6)


def test_sinks_by_hand(tt):
    print("model cards: the sinks' transconductance, twelve times the line's conductance, lies near 60 uA times the "
          "gm/Id of 13 to 16 per volt that the OTA's operating point gives its devices")
    values, _ = tt
    sink = model_cards.sink_ratio() * (values["line_capacitance"] + values["line_coupling"]) / values["line_time"]
    print(f"model cards: {sink * 1e3:.3f} mS")
    assert 0.5 * 60e-6 * 13 < sink < 2 * 60e-6 * 16


def test_missing_corner_fails(tmp_path):
    print("model cards: a run folder without the ss_hot corner of the loop bench fails")
    folder = copy_run(tmp_path)
    shutil.rmtree(folder / "spec" / "loop" / "ss_hot")
    with pytest.raises(ValueError, match="no bench log"):
        model_cards.read_run(folder)
    assert model_cards.main([str(folder), str(tmp_path / "cards")]) == 1


def test_missing_figure_fails(tmp_path):
    print("model cards: a settle log without tail_late_uv, and a switch log without ron_high_ohm, fail")
    folder = copy_run(tmp_path)
    edit(folder, "settle", "ff_cold", "tail_late_uv", None)
    with pytest.raises(ValueError, match="no figure tail_late_uv"):
        model_cards.read_run(folder)
    folder = copy_run(tmp_path / "second")
    edit(folder, "tgate_long", "tt", "ron_high_ohm", None)
    with pytest.raises(ValueError, match="no figure ron_high_ohm"):
        model_cards.read_run(folder)


def test_garbled_number_fails(tmp_path):
    print("model cards: a swing log whose gain_min_db is not a number, and a settle log with a line read of nan, fail")
    folder = copy_run(tmp_path)
    edit(folder, "swing", "tt", "gain_min_db", "7.56x5e+01")
    with pytest.raises(ValueError):
        model_cards.read_run(folder)
    folder = copy_run(tmp_path / "second")
    edit(folder, "settle", "ss_hot", "line_late_uv", "nan")
    with pytest.raises(ValueError):
        model_cards.read_run(folder)


def test_line_that_does_not_recover_fails(figures):
    print("model cards: a line whose late read is as large as its early one, or of the other sign, fails")
    for late in (figures["tt"]["line_early_uv"], -figures["tt"]["line_late_uv"]):
        found = dict(figures["tt"], line_late_uv=late)
        with pytest.raises(ValueError, match="does not recover"):
            model_cards.parameters(found, "tt")


def test_line_area_and_tail_of_the_wrong_sign_fail(figures):
    print("model cards: a line area of the output step's own sign, and a tail of the other sign, fail")
    found = dict(figures["tt"], line_area_uv_us=-figures["tt"]["line_area_uv_us"])
    with pytest.raises(ValueError, match="coupling a share"):
        model_cards.parameters(found, "tt")
    found = dict(figures["tt"], tail_late_uv=-figures["tt"]["tail_late_uv"])
    with pytest.raises(ValueError, match="^tt: the output's tail gives the sinks a transconductance of -"):
        model_cards.parameters(found, "tt")


def test_switch_past_its_worst_fails(figures):
    print("model cards: a switch whose end resistance exceeds its worst, or is not positive, fails")
    for name, value in (("tgate.ron_low_ohm", figures["tt"]["tgate.ron_max_ohm"] * 2), ("tgate.ron_high_ohm", 0.0)):
        with pytest.raises(ValueError):
            model_cards.parameters(dict(figures["tt"], **{name: value}), "tt")


def test_every_parameter_is_the_model_s(tt):
    print("model cards: every parameter of a card is a parameter of models/accumulator.va")
    text = (pathlib.Path(__file__).resolve().parents[1] / "models" / "accumulator.va").read_text()
    declared = set(re.findall(r"^parameter real (\w+)", text, re.M))
    values, _ = tt
    assert set(values) <= declared, set(values) - declared


# Committed cards against built ones

def copy_cards(cards, tmp_path):
    folder = tmp_path / "committed"
    shutil.copytree(cards, folder)
    return folder


def set_parameter(folder, corner, name, text):
    """Set one parameter line of a card, or remove it when text is None"""
    path = folder / f"accumulator_{corner}.spice"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"+ {name}=")]
    if text is not None:
        lines.append(f"+ {name}={text}")
    path.write_text("\n".join(lines) + "\n")


def test_equal_cards_pass(cards, tmp_path, capsys):
    print("model cards: cards equal but for their header pass the check")
    committed = copy_cards(cards, tmp_path)
    path = committed / "accumulator_tt.spice"
    path.write_text(path.read_text().replace(str(RUN), "another run folder"))
    assert model_cards.check(committed, cards) == []
    assert model_cards.main(["--check", str(committed), str(cards)]) == 0


def test_value_at_the_tolerance(cards, tmp_path):
    print("model cards: a value moved by 0.9e-4 of itself passes, by 1.1e-4 fails, in either folder")
    value = model_cards.read_card(cards / "accumulator_ss_hot.spice")["transconductance"]
    for share, passes in ((0.9e-4, True), (1.1e-4, False), (-1.1e-4, False)):
        committed = copy_cards(cards, tmp_path / f"{share}")
        set_parameter(committed, "ss_hot", "transconductance", f"{value * (1 + share):.12g}")
        assert (model_cards.check(committed, cards) == []) == passes
        assert (model_cards.check(cards, committed) == []) == passes


def test_missing_parameter_card_and_garbled_value_fail(cards, tmp_path):
    print("model cards: a parameter in one card only, a missing card and a garbled value fail the check")
    committed = copy_cards(cards, tmp_path / "parameter")
    set_parameter(committed, "ff_cold", "line_time", None)
    assert model_cards.check(committed, cards) == ["ff_cold: line_time is in one card only"]
    committed = copy_cards(cards, tmp_path / "card")
    (committed / "accumulator_tt.spice").unlink()
    with pytest.raises(ValueError, match="no card"):
        model_cards.check(committed, cards)
    assert model_cards.main(["--check", str(committed), str(cards)]) == 1
    committed = copy_cards(cards, tmp_path / "garbled")
    set_parameter(committed, "tt", "dc_gain", "9.6x3")
    with pytest.raises(ValueError, match="garbled"):
        model_cards.check(committed, cards)


# The model in the settle bench

def test_model_returns_the_line_and_its_tail(figures, cards, tmp_path):
    print("model cards: the settle bench on the model at tt returns the bench's line time, area and tail ratio, "
          "a second simulation of the card's line")
    root = pathlib.Path(__file__).resolve().parents[1]
    study = tmp_path / "model_settle"
    study.mkdir()

    # Render the settle bench and compile the model into the study's own folders
    build.benches(root / "benches", tmp_path / "benches")
    shutil.copy(tmp_path / "benches" / "settle.sp", study / "settle_bench.spice")
    deck = (root / "studies" / "model_settle" / "settle.sp").read_text()
    (study / "settle.sp").write_text(deck.replace(".include settle.bench", ".include settle_bench.spice"))
    shutil.copy(cards / "accumulator_tt.spice", study / "card.spice")
    (study / "decks").write_text((root / "studies" / "model_settle" / "decks").read_text().splitlines()[0] + "\n")
    out = tmp_path / "run"
    out.mkdir()
    compiled = subprocess.run(["openvaf", str(root / "models" / "accumulator.va"), "-o",
                               str(out / "accumulator.osdi")], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([str(root / "studies" / "run.sh"), str(study), str(out)], cwd=root, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = measured.read_figures(out / "settle.tt.out", model_cards.SETTLE_FIGURES)

    # Hold the model's line to the transistor level's. The line's late deviation is printed, not held, since the
    # transistor level's line also takes an early kick of the other sign as the step starts, which the model leaves out.
    bench = figures["tt"]
    time, target_time = (100e-9 / math.log(values["line_early_uv"] / values["line_late_uv"]) for values in (found, bench))
    print(f"model cards: line time {time * 1e9:.2f} ns on the model, {target_time * 1e9:.2f} ns on the transistor level")
    assert time == pytest.approx(target_time, rel=0.05)
    for name in ("line_area_uv_us", "line_late_uv"):
        print(f"model cards: {name} {found[name]:.4g} on the model, {bench[name]:.4g} on the transistor level")
    assert found["line_area_uv_us"] == pytest.approx(bench["line_area_uv_us"], rel=0.05)
    ratio, target = found["tail_late_uv"] / found["line_late_uv"], bench["tail_late_uv"] / bench["line_late_uv"]
    print(f"model cards: tail over line {ratio:.4g} on the model, {target:.4g} on the transistor level")
    assert ratio == pytest.approx(target, rel=0.10)
