"""Centroid check tests"""
import subprocess
import sys
from pathlib import Path

import pytest

from cases import centroid_layouts as cl
from hoist.checks.centroid import check_file, measure

ROOT = Path(__file__).resolve().parents[1]
GARBLED = Path(__file__).resolve().parent / "cases" / "garbled.gds"
PAIR = ("ga/da", "gb/db")
MIRROR = ("in/in", "in/out")
LABEL_LAYERS = "li1 67/5, met1 68/5, met2 69/5, met3 70/5"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hoist.checks.centroid", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_pair_passes(tmp_path):
    print("centroid check: an ABBA pair passes")
    path = cl.write_pair(tmp_path / "pair.gds")
    assert check_file(path, *PAIR) == []
    found = measure(path, *PAIR)
    assert (found.first.gates, found.second.gates) == (2, 2)
    assert found.first.area == pytest.approx(0.3) and found.second.area == pytest.approx(0.3)
    assert found.first.centroid == found.second.centroid == (2.55, 0.5)
    assert found.distance_nm == 0


def test_mirror_passes_at_1_to_4(tmp_path):
    print("centroid check: a 1:4 mirror passes with ratio 1:4")
    path = cl.write_mirror(tmp_path / "mirror.gds")
    assert check_file(path, *MIRROR, ratio=(1, 4)) == []
    found = measure(path, *MIRROR)
    assert (found.first.gates, found.second.gates) == (2, 8)
    assert found.first.area == pytest.approx(0.3) and found.second.area == pytest.approx(1.2)
    assert found.distance_nm == 0


@pytest.mark.xfail(strict=True, reason="hoist:miss:centroid_one_grid_step: a 5 nm move of "
                   "one of the two A fingers shifts the A centroid by 2.5 nm, inside the "
                   "5 nm limit", raises=AssertionError)
def test_finger_moved_one_grid_step_fails(tmp_path):
    print("centroid check: a finger moved by one grid step fails")
    path = cl.write_pair(tmp_path / "step.gds", shift={1: 0.005})
    shift = measure(path, *PAIR).distance_nm
    assert check_file(path, *PAIR), f"centroids {shift:.1f} nm apart pass"


@pytest.mark.parametrize("finger, move, distance, passes", [
    (1, 0.011, 5.5, False), (1, 0.010, 5.0, True), (1, 0.009, 4.5, True),
    (2, -0.011, 5.5, False), (2, -0.009, 4.5, True)],
    ids=["A-past", "A-at", "A-inside", "B-past", "B-inside"])
def test_moved_finger_near_the_limit(tmp_path, finger, move, distance, passes):
    print(f"centroid check: finger {finger} moved {move * 1000:+.0f} nm, "
          f"{distance} nm shift {'passes' if passes else 'fails'}")
    path = cl.write_pair(tmp_path / "moved.gds", shift={finger: move})
    found = measure(path, *PAIR)
    assert found.distance_nm == pytest.approx(distance)
    msgs = check_file(path, *PAIR)
    if passes:
        assert msgs == []
    else:
        a, b = (2.5555, 2.55) if finger == 1 else (2.55, 2.5445)
        assert msgs == [f"pair: centroids {distance:.3f} nm apart, more than 5 nm: "
                        f"ga/da at ({a:.4f}, 0.5000) um, gb/db at ({b:.4f}, 0.5000) um"]


def test_locations_use_the_file_dbu(tmp_path):
    print("centroid check: a file with a 0.5 nm dbu gives the same figures")
    fine = measure(cl.write_pair(tmp_path / "fine.gds", shift={1: 0.011}, dbu=0.0005), *PAIR)
    coarse = measure(cl.write_pair(tmp_path / "coarse.gds", shift={1: 0.011}), *PAIR)
    assert fine.distance_nm == pytest.approx(coarse.distance_nm) == pytest.approx(5.5)
    assert fine.first.centroid == pytest.approx(coarse.first.centroid)
    assert fine.first.area == pytest.approx(coarse.first.area)


@pytest.mark.parametrize("shift", [{}, {1: 0.011}], ids=["passing", "failing"])
def test_sides_in_both_orders(tmp_path, shift):
    verdict = "failing" if shift else "passing"
    print(f"centroid check: both orders of the sides agree on the {verdict} pair")
    path = cl.write_pair(tmp_path / "pair.gds", shift=shift)
    forward, backward = check_file(path, *PAIR), check_file(path, *PAIR[::-1])
    assert bool(forward) == bool(backward) == bool(shift)
    assert measure(path, *PAIR).distance_nm == measure(path, *PAIR[::-1]).distance_nm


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
        areas = {"in/in": 0.3, "in/out": 1.2}
        measured = areas[sides[1]] / areas[sides[0]]
        assert msgs == [f"mirror: area ratio {measured:.6f} of {sides[1]} over {sides[0]}, "
                        f"expected {ratio[1] / ratio[0]:.6f} for {ratio[0]}:{ratio[1]} within "
                        f"1e-06 relative: {sides[0]} {areas[sides[0]]:.3f} um2, "
                        f"{sides[1]} {areas[sides[1]]:.3f} um2"]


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
    assert lines[3].startswith("centroid check: pair: centroids 5.500 nm apart, more than 5 nm")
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
