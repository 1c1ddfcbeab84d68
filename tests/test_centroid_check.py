"""Centroid check tests"""
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import centroid_layouts as cl
from hoist.checks.centroid import check_file, measure

ROOT = Path(__file__).resolve().parents[1]
GARBLED = Path(__file__).resolve().parent / "cases" / "garbled.gds"
PAIR = ("ga/da", "gb/db")
MIRROR = ("in/in", "in/out")
LABEL_LAYERS = "li1 67/5, met1 68/5, met2 69/5, met3 70/5, met4 71/5"
MIM = ("ta/ba", "tb/bb")
SQUARE = ("ab", "ba")
CENTRE = ("dbbd", "baab", "baab", "dbbd")
COMMON_BOTTOM = {"a": ("ta", "bot"), "b": ("tb", "bot")}


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hoist.checks.centroid", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_pair_passes(tmp_path):
    print("centroid check: an ABBA pair passes")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, *PAIR) == []
    found = measure(path, *PAIR)
    assert (found.first.count, found.second.count) == (2, 2)
    assert found.first.area == pytest.approx(0.3) and found.second.area == pytest.approx(0.3)
    assert found.first.centroid == found.second.centroid == (2.55, 0.5)
    assert found.distance_nm == 0


def test_mirror_passes_at_1_to_4(tmp_path):
    print("centroid check: a 1:4 mirror passes with ratio 1:4")
    path = cl.write_mirror(tmp_path / "mirror.gds")
    assert check_file(path, *MIRROR, ratio=(1, 4)) == []
    found = measure(path, *MIRROR)
    assert (found.first.count, found.second.count) == (2, 8)
    assert found.first.area == pytest.approx(0.3) and found.second.area == pytest.approx(1.2)
    assert found.distance_nm == 0


def test_finger_moved_one_grid_step_fails(tmp_path):
    print("centroid check: a finger moved by one grid step fails")
    path = cl.write_pair(tmp_path / "step.gds", shift={1: 0.005})
    shift = measure(path, *PAIR).distance_nm
    assert check_file(path, *PAIR), f"centroids {shift:.1f} nm apart pass"


@pytest.mark.parametrize("finger, move, distance", [
    (None, 0, 0.0), (1, 0.005, 2.5), (2, -0.005, 2.5), (1, 0.011, 5.5), (1, 0.010, 5.0),
    (1, 0.009, 4.5), (2, -0.011, 5.5), (2, -0.009, 4.5)],
    ids=["untouched", "A-one-step", "B-one-step", "A-5.5", "A-5.0", "A-4.5", "B-5.5", "B-4.5"])
def test_moved_finger_near_the_limit(tmp_path, finger, move, distance):
    passes = finger is None
    moved = "no finger moved" if passes else f"finger {finger} moved {move * 1000:+.0f} nm"
    print(f"centroid check: {moved}, {distance} nm shift {'passes' if passes else 'fails'}")
    path = cl.write_pair(tmp_path / "moved.gds", shift={finger: move} if finger else {})
    found = measure(path, *PAIR)
    assert found.distance_nm == pytest.approx(distance)
    msgs = check_file(path, *PAIR)
    if passes:
        assert msgs == []
    else:
        # A holds fingers 1 and 4, B fingers 2 and 3, so a side moves by half the move
        a, b = (2.55 + move / 2, 2.55) if finger == 1 else (2.55, 2.55 + move / 2)
        assert msgs == [f"pair: centroids {distance:.3f} nm apart, they must coincide: "
                        f"ga/da at ({a:.4f}, 0.5000) um, gb/db at ({b:.4f}, 0.5000) um"]


@pytest.mark.parametrize("shift, distance", [({}, 0.0), ({1: 0.005}, 0.3125)],
                         ids=["untouched", "output-one-step"])
def test_mirror_l_output_finger_moved_one_grid_step(tmp_path, shift, distance):
    # Units ooooroooo put the reference on fingers 9 and 10 and give the
    # output 16 fingers, so a 5 nm move of finger 1 shifts its centroid 5/16 nm.
    moved = "untouched" if not shift else "with output finger 1 moved +5 nm"
    print(f"centroid check: a mirror_l row {moved}, {distance} nm shift, "
          f"{'fails' if shift else 'passes'} at 1:8")
    path = cl.write_mirror(tmp_path / "mirror_l.gds", units=cl.MIRROR_L, shift=shift,
                           top="mirror_l")
    found = measure(path, *MIRROR)
    assert (found.first.count, found.second.count) == (2, 16)
    assert found.first.area == pytest.approx(0.3) and found.second.area == pytest.approx(2.4)
    assert found.first.centroid == (7.8, 0.5)
    assert found.distance_nm == distance
    msgs = check_file(path, *MIRROR, ratio=(1, 8))
    if not shift:
        assert msgs == []
    else:
        assert msgs == ["mirror_l: centroids 0.312 nm apart, they must coincide: "
                        "in/in at (7.8000, 0.5000) um, in/out at (7.8003, 0.5000) um"]


def test_locations_use_the_file_dbu(tmp_path):
    print("centroid check: a file with a 0.5 nm dbu gives the same figures")
    fine = measure(cl.write_pair(tmp_path / "fine.gds", shift={1: 0.011}, dbu=0.0005), *PAIR)
    coarse = measure(cl.write_pair(tmp_path / "coarse.gds", shift={1: 0.011}), *PAIR)
    assert fine.distance_nm == pytest.approx(coarse.distance_nm) == pytest.approx(5.5)
    assert fine.first.centroid == pytest.approx(coarse.first.centroid)
    assert fine.first.area == pytest.approx(coarse.first.area)


@pytest.mark.parametrize("shift", [{}, {1: 0.011}, {1: 0.005}],
                         ids=["passing", "failing", "one-step"])
def test_sides_in_both_orders(tmp_path, shift):
    verdict = "failing" if shift else "passing"
    print(f"centroid check: both orders of the sides agree on the {verdict} pair {shift}")
    path = cl.write_pair(tmp_path / "pair.gds", shift=shift)
    forward, backward = check_file(path, *PAIR), check_file(path, *PAIR[::-1])
    assert bool(forward) == bool(backward) == bool(shift)
    assert measure(path, *PAIR).distance_nm == measure(path, *PAIR[::-1]).distance_nm


def ratio_message(cell, sides, ratio, areas):
    """The message of a ratio that does not hold, from the drawn areas"""
    measured = areas[sides[1]] / areas[sides[0]]
    return (f"{cell}: area ratio {measured:.6f} of {sides[1]} over {sides[0]}, "
            f"expected {ratio[1] / ratio[0]:.6f} for {ratio[0]}:{ratio[1]} within "
            f"1e-06 relative: {sides[0]} {areas[sides[0]]:.3f} um2, "
            f"{sides[1]} {areas[sides[1]]:.3f} um2")


@pytest.mark.parametrize("sides, ratio, passes", [
    (MIRROR, (1, 4), True), (MIRROR, (1, 3), False), (MIRROR, (4, 1), False),
    (MIRROR[::-1], (4, 1), True), (MIRROR[::-1], (1, 4), False)],
    ids=["1:4", "1:3", "4:1", "reversed-4:1", "reversed-1:4"])
def test_mirror_ratio(tmp_path, sides, ratio, passes):
    print(f"centroid check: mirror sides {' '.join(sides)} with ratio {ratio[0]}:{ratio[1]} "
          f"{'passes' if passes else 'fails'}")
    msgs = check_file(cl.write_mirror(tmp_path / "mirror.gds"), *sides, ratio=ratio)
    if passes:
        assert msgs == []
    else:
        assert msgs == [ratio_message("mirror", sides, ratio, {"in/in": 0.3, "in/out": 1.2})]


@pytest.mark.parametrize("ratio, passes", [("1:4.000003", True), ("1:4.000005", False)],
                         ids=["inside", "past"])
def test_ratio_tolerance(tmp_path, ratio, passes):
    print(f"centroid check: ratio {ratio} against a measured 4 {'passes' if passes else 'fails'}")
    msgs = check_file(cl.write_mirror(tmp_path / "mirror.gds"), *MIRROR, ratio=ratio)
    assert (msgs == []) == passes, msgs


def test_missing_label_fails(tmp_path):
    print("centroid check: a missing label fails")
    path = cl.write_pair(tmp_path / "pair.gds", skip_label="db")
    assert check_file(path, *PAIR) == [f"pair: label 'db' not found on {LABEL_LAYERS}"]
    assert check_file(path, "ga/da", "gx/dx") == [f"pair: label 'gx' not found on {LABEL_LAYERS}",
                                                 f"pair: label 'dx' not found on {LABEL_LAYERS}"]


def test_label_off_the_metal_fails(tmp_path):
    print("centroid check: a label on no shape fails")
    path = cl.write_pair(tmp_path / "pair.gds", stray_label="gx")
    assert check_file(path, "ga/da", "gx/db") == [
        "pair: label 'gx' on met1 68/5 touches no met1 68/20 shape"]


def test_drain_that_touches_no_gate_of_the_side_fails(tmp_path):
    print("centroid check: a side whose drain touches none of its gates fails")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, "ga/db", "gb/db") == [
        "pair: side ga/db has no gates: no gate on net ga has a source or drain on net db"]


def test_gate_on_both_sides_fails(tmp_path):
    print("centroid check: a gate that belongs to both sides fails")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, "ga/da", "ga/s") == [
        f"pair: gate at ({x:.3f}, 0.500) belongs to both ga/da and ga/s" for x in (1.425, 3.675)]


def test_missing_file(tmp_path):
    print("centroid check: a missing file fails")
    path = tmp_path / "nope.gds"
    assert check_file(path, *PAIR) == [f"{path}: no such file"]


def test_no_gates(tmp_path):
    print("centroid check: a file with metal only fails")
    path = cl.write_metal_only(tmp_path / "metal.gds")
    assert check_file(path, *PAIR) == ["metal_only: no gates: poly 66/20 crosses no diff 65/20"]


def test_garbled_file():
    print("centroid check: a garbled file fails")
    assert check_file(GARBLED, *PAIR) == [
        f"{GARBLED}: not a GDS file (no GDS HEADER record at the start)"]


def test_truncated_file(tmp_path):
    print("centroid check: a truncated GDS fails")
    path = cl.write_truncated(tmp_path / "cut.gds", cl.write_pair(tmp_path / "pair.gds"))
    msgs = check_file(path, *PAIR)
    assert len(msgs) == 1 and msgs[0].startswith(f"{path}: cannot read as GDS: "), msgs


def test_two_top_cells(tmp_path):
    print("centroid check: two top cells fail")
    path = cl.write_two_tops(tmp_path / "tops.gds")
    assert check_file(path, *PAIR) == [
        f"{path}: expected exactly one top cell, found 2 (other_top, pair)"]


@pytest.mark.parametrize("first, second, ratio, message", [
    ("ga", "gb/db", (1, 1), "malformed side 'ga' (expected GATE/DRAIN, two net names)"),
    ("ga/da", "gb/db/x", (1, 1), "malformed side 'gb/db/x' (expected GATE/DRAIN, two net names)"),
    ("ga/da", "gb/db", (1, 0), "malformed ratio '1:0' (expected A:B, two positive numbers)"),
    ("ga/da", "gb/db", "1-4", "malformed ratio '1-4' (expected A:B, two positive numbers)")],
    ids=["side-no-drain", "side-three-names", "ratio-zero", "ratio-no-colon"])
def test_malformed_arguments(tmp_path, first, second, ratio, message):
    print(f"centroid check: {message.split(' (')[0]} fails")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, first, second, ratio=ratio) == [f"{path}: {message}"]


def test_cli_pass(tmp_path):
    print("centroid check: the command line passes the mirror at 1:4")
    res = run_cli(cl.write_mirror(tmp_path / "mirror.gds"), *MIRROR, "--ratio", "1:4")
    assert res.returncode == 0, res.stdout + res.stderr
    assert res.stdout.splitlines() == [
        "centroid check: mirror: in/in 2 gates 0.300 um2 at (4.800, 0.500) um",
        "centroid check: mirror: in/out 8 gates 1.200 um2 at (4.800, 0.500) um",
        "centroid check: mirror: centroids 0.0 nm apart, area ratio 4.000000",
        "centroid check: PASS"]


def test_cli_fail_on_distance(tmp_path):
    print("centroid check: the command line fails a pair 5.5 nm apart")
    res = run_cli(cl.write_pair(tmp_path / "moved.gds", shift={1: 0.011}), *PAIR)
    lines = res.stdout.splitlines()
    assert res.returncode == 1, res.stdout + res.stderr
    assert lines[2] == "centroid check: pair: centroids 5.5 nm apart, area ratio 1.000000"
    assert lines[3] == ("centroid check: pair: centroids 5.500 nm apart, they must coincide: "
                        "ga/da at (2.5555, 0.5000) um, gb/db at (2.5500, 0.5000) um")
    assert lines[-1] == "centroid check: FAIL"


@pytest.mark.parametrize("case", ["missing", "metal-only", "garbled"])
def test_cli_fail_on_bad_input(tmp_path, case):
    print(f"centroid check: the command line fails a {case} file")
    path, message = {
        "missing": (tmp_path / "nope.gds", "no such file"),
        "metal-only": (cl.write_metal_only(tmp_path / "metal.gds"),
                       "no gates: poly 66/20 crosses no diff 65/20"),
        "garbled": (GARBLED, "not a GDS file (no GDS HEADER record at the start)")}[case]
    res = run_cli(path, *PAIR)
    assert res.returncode == 1, res.stdout + res.stderr
    assert res.stdout.splitlines()[-2].endswith(f": {message}")
    assert res.stdout.splitlines()[-1] == "centroid check: FAIL"


@pytest.mark.parametrize("args", [
    [], ["x.gds"], ["x.gds", "ga/da"], ["x.gds", "ga", "gb/db"], ["x.gds", "ga/da", "gb/"],
    ["x.gds", "ga/da", "gb/db", "--ratio", "1:0"], ["x.gds", "ga/da", "gb/db", "--ratio", "a:b"],
    ["x.gds", "ga/da", "gb/db", "--ratio", "4"], ["x.gds", "ga/da", "gb/db", "--ratio"]],
    ids=["none", "file-only", "one-side", "side-no-drain", "side-empty-drain", "ratio-zero",
         "ratio-words", "ratio-one-number", "ratio-missing"])
def test_cli_usage(args):
    print(f"centroid check: arguments {args} exit 2")
    res = run_cli(*args)
    assert res.returncode == 2, res.stdout + res.stderr
    assert res.stderr.startswith("usage: python3 -m hoist.checks.centroid FILE.gds")


def mim_units(pattern, group):
    """Centres in um of the units of one group, from the drawn pitch."""
    rows = len(pattern)
    return [(column * cl.MIM_PITCH, (rows - 1 - row) * cl.MIM_PITCH)
            for row, line in enumerate(pattern) for column, g in enumerate(line) if g == group]


def mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("top_labels", ["met4", "met3"])
def test_mim_square_passes(tmp_path, top_labels):
    print(f"centroid check: a 2x2 ab/ba MiM array with top labels on {top_labels} passes")
    path = cl.write_mim(tmp_path / "mim.gds", top_labels=top_labels)
    assert check_file(path, *MIM, kind="mim") == []
    found = measure(path, *MIM, kind="mim")
    a, b = mim_units(SQUARE, "a"), mim_units(SQUARE, "b")
    assert (a, b) == ([(0, 8), (8, 0)], [(8, 8), (0, 0)])
    assert (found.first.count, found.second.count) == (2, 2)
    assert found.first.area == found.second.area == 2 * 5 * 5
    assert found.first.centroid == mean(a) == (4, 4)
    assert found.second.centroid == mean(b) == (4, 4)
    assert found.distance_nm == 0


def test_mim_centre_passes_at_1_to_2(tmp_path):
    print("centroid check: a 4x4 MiM array of four a units inside eight b units passes at 1:2")
    path = cl.write_mim(tmp_path / "mim.gds", pattern=CENTRE)
    assert check_file(path, *MIM, ratio=(1, 2), kind="mim") == []
    found = measure(path, *MIM, kind="mim")
    a, b = mim_units(CENTRE, "a"), mim_units(CENTRE, "b")
    assert (found.first.count, found.second.count) == (4, 8)
    assert (found.first.area, found.second.area) == (4 * 5 * 5, 8 * 5 * 5)
    assert found.first.centroid == mean(a) == (12, 12)
    assert found.second.centroid == mean(b) == (12, 12)
    assert found.distance_nm == 0


def test_mim_groups_apart_fail(tmp_path):
    print("centroid check: a MiM array aa/bb whose groups do not share a centroid fails")
    path = cl.write_mim(tmp_path / "mim.gds", pattern=("aa", "bb"))
    assert check_file(path, *MIM, kind="mim") == [
        "mim: centroids 8000.000 nm apart, they must coincide: "
        "ta/ba at (4.0000, 8.0000) um, tb/bb at (4.0000, 0.0000) um"]


@pytest.mark.parametrize("unit, move, distance", [
    (None, (0, 0), 0.0), ((0, 0), (0.005, 0), 2.5), ((0, 1), (0.005, 0), 2.5),
    ((1, 0), (0, -0.005), 2.5), ((0, 0), (0.011, 0), 5.5), ((0, 0), (0.010, 0), 5.0),
    ((0, 0), (0.009, 0), 4.5), ((0, 1), (0.011, 0), 5.5), ((0, 1), (0.009, 0), 4.5),
    ((1, 0), (0, -0.011), 5.5), ((1, 0), (0, -0.009), 4.5)],
    ids=["untouched", "A-one-step", "B-one-step", "B-down-one-step", "A-5.5", "A-5.0",
         "A-4.5", "B-5.5", "B-4.5", "B-down-5.5", "B-down-4.5"])
def test_mim_moved_unit_near_the_limit(tmp_path, unit, move, distance):
    passes = unit is None
    group = None if passes else SQUARE[unit[0]][unit[1]]
    moved = "no MiM unit moved" if passes else (
        f"MiM unit {unit} of group {group} moved by "
        f"({move[0] * 1000:+.0f}, {move[1] * 1000:+.0f}) nm")
    print(f"centroid check: {moved}, {distance} nm shift {'passes' if passes else 'fails'}")
    path = cl.write_mim(tmp_path / "moved.gds", shift={unit: move} if unit else {})
    found = measure(path, *MIM, kind="mim")
    assert found.distance_nm == pytest.approx(distance)
    assert measure(path, *MIM[::-1], kind="mim").distance_nm == found.distance_nm
    msgs = check_file(path, *MIM, kind="mim")
    if passes:
        assert msgs == []
    else:
        centres = {g: mean(mim_units(SQUARE, g)) for g in "ab"}
        x, y = centres[group]
        centres[group] = (x + move[0] / 2, y + move[1] / 2)
        (ax, ay), (bx, by) = centres["a"], centres["b"]
        assert msgs == [f"mim: centroids {distance:.3f} nm apart, they must coincide: "
                        f"ta/ba at ({ax:.4f}, {ay:.4f}) um, tb/bb at ({bx:.4f}, {by:.4f}) um"]


@pytest.mark.parametrize("sides, ratio, passes", [
    (MIM, (1, 2), True), (MIM, (1, 1), False), (MIM[::-1], (2, 1), True),
    (MIM[::-1], (1, 2), False)], ids=["1:2", "1:1", "reversed-2:1", "reversed-1:2"])
def test_mim_ratio(tmp_path, sides, ratio, passes):
    print(f"centroid check: MiM sides {' '.join(sides)} with ratio {ratio[0]}:{ratio[1]} "
          f"{'passes' if passes else 'fails'}")
    path = cl.write_mim(tmp_path / "mim.gds", pattern=CENTRE)
    msgs = check_file(path, *sides, ratio=ratio, kind="mim")
    if passes:
        assert msgs == []
    else:
        assert msgs == [ratio_message("mim", sides, ratio, {"ta/ba": 100, "tb/bb": 200})]


@pytest.mark.parametrize("ratio, passes", [("1:2.0000015", True), ("1:2.0000025", False)],
                         ids=["inside", "past"])
def test_mim_ratio_tolerance(tmp_path, ratio, passes):
    print(f"centroid check: MiM ratio {ratio} against a measured 2 "
          f"{'passes' if passes else 'fails'}")
    path = cl.write_mim(tmp_path / "mim.gds", pattern=CENTRE)
    msgs = check_file(path, *MIM, ratio=ratio, kind="mim")
    assert (msgs == []) == passes, msgs


def test_mim_via3_over_capm_does_not_short(tmp_path):
    print("centroid check: a top plate via3 over capm and metal3 keeps top and bottom apart")
    path = cl.write_mim(tmp_path / "mim.gds", nets=COMMON_BOTTOM)

    # Confirm that the top plate cuts lie over the bottom plate metal3
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*cl.L[name])))

    stacked = region("via3") & region("capm") & region("met3")
    assert stacked.count() == 4

    # Each unit on its own group only
    sides = ("ta/bot", "tb/bot")
    assert check_file(path, *sides, kind="mim") == []
    found = measure(path, *sides, kind="mim")
    assert (found.first.count, found.second.count) == (2, 2)
    assert found.first.centroid == found.second.centroid == (4, 4)


def test_mim_dummy_tie(tmp_path):
    print("centroid check: a dummy's top plate reaches its bottom plate through a via3 "
          "beside the capm")
    path = cl.write_mim(tmp_path / "mim.gds", pattern=CENTRE)
    found = measure(path, "vss/vss", "ta/ba", kind="mim")
    assert mim_units(CENTRE, "d") == [(0, 24), (24, 24), (0, 0), (24, 0)]
    assert (found.first.count, found.second.count) == (4, 4)
    assert found.first.centroid == mean(mim_units(CENTRE, "d")) == (12, 12)


def test_mim_unit_on_both_sides_fails(tmp_path):
    print("centroid check: a MiM unit that belongs to both sides fails")
    path = cl.write_mim(tmp_path / "mim.gds")
    assert sorted(check_file(path, "ta/ba", "ta/ba", kind="mim")) == [
        f"mim: unit at ({x:.3f}, {y:.3f}) belongs to both ta/ba and ta/ba"
        for x, y in sorted(mim_units(SQUARE, "a"))]


def test_mim_side_without_units_fails(tmp_path):
    print("centroid check: a MiM side whose top plates lie over no metal3 of its bottom fails")
    path = cl.write_mim(tmp_path / "mim.gds")
    assert check_file(path, "tb/ba", "tb/bb", kind="mim") == [
        "mim: side tb/ba has no units: no capm on net tb lies over metal3 of net ba"]


@pytest.mark.parametrize("net", ["bb", "ta"])
def test_mim_missing_label_fails(tmp_path, net):
    print(f"centroid check: a MiM array without the {net} label fails")
    path = cl.write_mim(tmp_path / "mim.gds", skip_label=net)
    assert check_file(path, *MIM, kind="mim") == [
        f"mim: label '{net}' not found on {LABEL_LAYERS}"]


def test_mim_without_capm_fails(tmp_path):
    print("centroid check: a transistor pair checked as MiM fails for want of capm")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, *PAIR, kind="mim") == ["pair: no units: no capm 89/44 shape"]


def test_mim_checked_as_mos_fails(tmp_path):
    print("centroid check: a MiM array checked as transistors fails for want of gates")
    path = cl.write_mim(tmp_path / "mim.gds")
    assert check_file(path, *MIM) == ["mim: no gates: poly 66/20 crosses no diff 65/20"]


def test_mim_garbled_file():
    print("centroid check: a garbled file fails in MiM mode")
    assert check_file(GARBLED, *MIM, kind="mim") == [
        f"{GARBLED}: not a GDS file (no GDS HEADER record at the start)"]


def test_unknown_kind_fails(tmp_path):
    print("centroid check: an unknown kind of device fails")
    path = cl.write_mim(tmp_path / "mim.gds")
    assert check_file(path, *MIM, kind="nokind") == [
        f"{path}: unknown kind 'nokind' (expected mos or mim)"]
    with pytest.raises(ValueError, match="unknown kind 'nokind'"):
        measure(path, *MIM, kind="nokind")


def test_cli_mim_pass(tmp_path):
    print("centroid check: the command line passes the 4x4 MiM array at 1:2")
    res = run_cli(cl.write_mim(tmp_path / "mim.gds", pattern=CENTRE), *MIM,
                  "--ratio", "1:2", "--kind", "mim")
    assert res.returncode == 0, res.stdout + res.stderr
    assert res.stdout.splitlines() == [
        "centroid check: mim: ta/ba 4 units 100.000 um2 at (12.000, 12.000) um",
        "centroid check: mim: tb/bb 8 units 200.000 um2 at (12.000, 12.000) um",
        "centroid check: mim: centroids 0.0 nm apart, area ratio 2.000000",
        "centroid check: PASS"]


@pytest.mark.parametrize("case", ["moved", "missing-label", "no-capm", "garbled"])
def test_cli_mim_fail(tmp_path, case):
    print(f"centroid check: the command line fails a {case} MiM file")
    path, message = {
        "moved": (cl.write_mim(tmp_path / "moved.gds", shift={(0, 0): (0.011, 0)}),
                  "centroids 5.500 nm apart, they must coincide: ta/ba at (4.0055, 4.0000) um, "
                  "tb/bb at (4.0000, 4.0000) um"),
        "missing-label": (cl.write_mim(tmp_path / "mim.gds", skip_label="ba"),
                          f"label 'ba' not found on {LABEL_LAYERS}"),
        "no-capm": (cl.write_pair(tmp_path / "pair.gds"), "no units: no capm 89/44 shape"),
        "garbled": (GARBLED, "not a GDS file (no GDS HEADER record at the start)")}[case]
    res = run_cli(path, *MIM, "--kind=mim")
    assert res.returncode == 1, res.stdout + res.stderr
    assert res.stdout.splitlines()[-2].endswith(f": {message}")
    assert res.stdout.splitlines()[-1] == "centroid check: FAIL"


# Match the unknown choice up to its list, which newer Pythons print without quotes
@pytest.mark.parametrize("args, usage, error", [
    (["x.gds", "ta/ba", "tb/bb", "--kind", "nokind"], "GATE/DRAIN",
     "argument --kind: invalid choice: 'nokind' (choose from"),
    (["x.gds", "ta/ba", "tb/bb", "--kind"], "GATE/DRAIN",
     "argument --kind: expected one argument"),
    (["x.gds", "ta", "tb/bb", "--kind", "mim"], "TOP/BOTTOM",
     "malformed side 'ta' (expected TOP/BOTTOM, two net names)"),
    (["x.gds", "ta/ba", "--kind=mim"], "TOP/BOTTOM", "the following arguments are required"),
    (["x.gds", "ga", "gb/db", "--kind", "mos"], "GATE/DRAIN",
     "malformed side 'ga' (expected GATE/DRAIN, two net names)")],
    ids=["unknown-kind", "kind-missing", "mim-side-no-bottom", "mim-one-side", "mos-side"])
def test_cli_kind_usage(args, usage, error):
    print(f"centroid check: arguments {args} exit 2 with the {usage} usage")
    res = run_cli(*args)
    assert res.returncode == 2, res.stdout + res.stderr
    assert res.stderr.startswith(
        f"usage: python3 -m hoist.checks.centroid FILE.gds {usage} {usage} [--ratio A:B]")
    assert error in res.stderr, res.stderr
