"""Model's settle figures against the transistor level"""

import pytest

from cases.settle_runs import FIGURES, write_signoff, write_study
from hoist import model_compare

CORNERS = model_compare.corners()

# Tolerance of each figure in its own unit at the figures of the template, by hand
ALLOWED = {
    "settle_ns": 0.15 * 287.4,
    "a1_err_pct": 0.02,
    "droop_low_uv_us": 5.0,
    "droop_mid_uv_us": 5.0,
    "droop_high_uv_us": 5.0,
    "inject_uv": 0.20 * 499.1,
    "held_low_v": 0.002,
    "held_high_v": 0.002,
}


def folders(tmp_path, model=None, transistor=None, model_skip=None, model_garble=None, transistor_skip=None,
            transistor_garble=None):
    """A sign-off run folder and a study folder of the model, both from the template"""
    signoff = write_signoff(tmp_path / "signoff", CORNERS, transistor, transistor_skip, transistor_garble)
    study = write_study(tmp_path / "model", CORNERS, model, model_skip, model_garble)
    return signoff, study


def run(capsys, signoff, study):
    """Exit code and output of the comparison, with the test's own line kept apart and printed again"""
    said = capsys.readouterr().out
    code = model_compare.main([str(signoff), str(study)])
    out = capsys.readouterr().out
    print(said, end="")
    return code, out


def verdicts(out):
    """The verdict of every row of the table"""
    return [line.split()[-1] for line in out.splitlines() if line.split()[:1] and line.split()[0] in CORNERS]


def shifted(figure, share, corner="tt"):
    """Model figures of a corner with one figure moved by a share of its tolerance"""
    return {corner: {figure: FIGURES[figure] + share * ALLOWED[figure]}}


# Corners and tolerances

def test_corners_are_those_of_the_specification():
    print("model compare: the corners are the five of the specification, in its order")
    assert CORNERS == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def test_specification_without_a_corner_is_refused(tmp_path):
    print("model compare: a specification without a corner is refused")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="no corner"):
        model_compare.corners(path)
    with pytest.raises(ValueError, match="no specification"):
        model_compare.corners(tmp_path / "absent.toml")


def test_every_figure_has_its_tolerance():
    print("model compare: the table holds the tolerance of each of the eight figures")
    assert model_compare.FIGURES == tuple(ALLOWED)
    for figure, allowed in ALLOWED.items():
        found = model_compare.Comparison("tt", figure, FIGURES[figure], FIGURES[figure])
        assert found.allowed == pytest.approx(allowed, rel=1e-12)


def test_equal_figures_pass(tmp_path, capsys):
    print("model compare: a model that equals the transistor level passes at every corner")
    code, out = run(capsys, *folders(tmp_path))
    assert code == 0
    assert verdicts(out) == ["within"] * (len(CORNERS) * len(ALLOWED))
    assert "pass" in out.splitlines()[-1]


# Each tolerance

@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", list(ALLOWED))
def test_just_inside_the_tolerance(tmp_path, capsys, figure, sign):
    print(f"model compare: {figure} at 0.99 of its tolerance {'above' if sign > 0 else 'below'} the transistor level passes")
    code, out = run(capsys, *folders(tmp_path, model=shifted(figure, 0.99 * sign, "ss_hot")))
    assert code == 0, out
    assert f"worst: {figure} at ss_hot" in out


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", list(ALLOWED))
def test_just_past_the_tolerance(tmp_path, capsys, figure, sign):
    print(f"model compare: {figure} at 1.01 of its tolerance {'above' if sign > 0 else 'below'} the transistor level misses")
    code, out = run(capsys, *folders(tmp_path, model=shifted(figure, 1.01 * sign, "ff_cold")))
    assert code == 1
    row = next(line for line in out.splitlines() if line.startswith("ff_cold") and f" {figure} " in line)
    assert row.endswith("miss")
    assert verdicts(out).count("miss") == 1
    assert f"past its tolerance: {figure} at ff_cold" in out


def test_relative_tolerance_of_a_zero_figure_allows_nothing():
    print("model compare: a relative tolerance of a transistor-level figure of zero allows no difference")
    assert model_compare.Comparison("tt", "inject_uv", 0.0, 0.0).within
    missed = model_compare.Comparison("tt", "inject_uv", 0.0, 0.1)
    assert not missed.within
    assert missed.used == float("inf")


# Comparison by hand

def test_comparison_by_hand(tmp_path, capsys):
    print("model compare: settle_ns 330 ns against 300 ns and held_low_v 2.4 mV off, by hand")
    transistor = {"tt": {"settle_ns": 300.0, "held_low_v": 0.3050}}
    model = {"tt": {"settle_ns": 330.0, "held_low_v": 0.3074}}
    signoff, study = folders(tmp_path, model, transistor)
    comparisons, errors = model_compare.compare(signoff, study, CORNERS)
    assert not errors
    found = {(item.corner, item.figure): item for item in comparisons}

    # 330 - 300 = 30 ns against 15 % of 300 ns, 45 ns
    settle = found["tt", "settle_ns"]
    assert settle.difference == pytest.approx(30.0)
    assert settle.allowed == pytest.approx(45.0)
    assert settle.used == pytest.approx(2 / 3)
    assert settle.within

    # 0.3074 - 0.3050 = 2.4 mV against 2 mV
    held = found["tt", "held_low_v"]
    assert held.difference == pytest.approx(0.0024)
    assert held.used == pytest.approx(1.2)
    assert not held.within

    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "worst: held_low_v at tt, +0.0024 V against 0.002 V, 120.0 % of its tolerance" in out


# Worst figure

@pytest.mark.parametrize("shares", [(0.4, 0.7), (0.7, 0.4)], ids=["settle_less", "settle_more"])
def test_worst_of_two_figures_in_either_order(tmp_path, capsys, shares):
    print(f"model compare: settle_ns at {shares[0]} and inject_uv at {shares[1]} of their tolerances, the larger is worst")
    model = {"tt": {"settle_ns": FIGURES["settle_ns"] + shares[0] * ALLOWED["settle_ns"],
                    "inject_uv": FIGURES["inject_uv"] - shares[1] * ALLOWED["inject_uv"]}}
    code, out = run(capsys, *folders(tmp_path, model))
    assert code == 0
    expected = "settle_ns" if shares[0] > shares[1] else "inject_uv"
    assert f"worst: {expected} at tt" in out
    assert f"{max(shares) * 100:.1f} % of its tolerance" in out


@pytest.mark.parametrize("order", [1, -1], ids=["worst_first", "worst_last"])
def test_worst_across_corners_in_either_order(order):
    print(f"model compare: the worst pick over corners holds with the worse comparison {'first' if order > 0 else 'last'}")
    worse = model_compare.Comparison("ff_hot", "droop_mid_uv_us", 10.0, 14.0)
    better = model_compare.Comparison("tt", "held_high_v", 1.5, 1.501)
    assert model_compare.worst([worse, better][::order]) is worse


def test_worst_of_nothing_is_refused():
    print("model compare: no comparison gives no worst figure")
    with pytest.raises(ValueError, match="no figure"):
        model_compare.worst([])


# Missing and garbled inputs

@pytest.mark.parametrize("side", ["model", "transistor"])
def test_missing_corner(tmp_path, capsys, side):
    print(f"model compare: a {side} folder without the ss_hot log fails")
    skip = ("ss_hot", None)
    signoff, study = folders(tmp_path, **{f"{side}_skip": skip})
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "unread: ss_hot: no bench log" in out
    assert not any(line.startswith("ss_hot ") for line in out.splitlines())


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_missing_figure(tmp_path, capsys, side):
    print(f"model compare: a {side} log without droop_high_uv_us fails")
    signoff, study = folders(tmp_path, **{f"{side}_skip": ("ff_hot", "droop_high_uv_us")})
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "unread: ff_hot:" in out
    assert "no figure droop_high_uv_us" in out


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "settled"])
@pytest.mark.parametrize("side", ["model", "transistor"])
def test_garbled_number(tmp_path, capsys, side, text):
    print(f"model compare: inject_uv = {text} in a {side} log fails")
    signoff, study = folders(tmp_path, **{f"{side}_garble": ("tt", "inject_uv", text)})
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "unread: tt:" in out
    assert "inject_uv" in out.split("unread: tt:")[1]


def test_figure_printed_twice(tmp_path, capsys):
    print("model compare: a model log that prints settle_ns twice fails")
    signoff, study = folders(tmp_path)
    log = study / "settle.tt.out"
    log.write_text(log.read_text() + "settle_ns = 1.0e+02\n")
    code, out = run(capsys, signoff, study)
    assert code == 1
    assert "settle_ns is printed twice" in out


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_missing_folder(tmp_path, capsys, side):
    print(f"model compare: a missing {side} folder fails")
    signoff, study = folders(tmp_path)
    absent = tmp_path / "absent"
    code, out = run(capsys, *((signoff, absent) if side == "model" else (absent, study)))
    assert code == 1
    assert f"no folder {absent}" in out


def test_signoff_folder_without_its_specification_runs(tmp_path, capsys):
    print("model compare: a study folder given as the sign-off run fails")
    signoff, study = folders(tmp_path)
    other = write_study(tmp_path / "other", CORNERS)
    code, out = run(capsys, other, study)
    assert code == 1
    assert "is not a sign-off run folder" in out


def test_one_folder_twice(tmp_path, capsys):
    print("model compare: the sign-off folder given as the model too fails")
    signoff, _ = folders(tmp_path)
    code, out = run(capsys, signoff, signoff)
    assert code == 1
    assert "as both" in out
