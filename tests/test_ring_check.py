"""Ring check tests"""
import subprocess
import sys
from pathlib import Path

import pytest

from cases import ring_layouts as rl
from hoist.checks.ring import check_file

ROOT = Path(__file__).resolve().parents[1]
GARBLED = Path(__file__).resolve().parent / "cases" / "garbled.gds"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hoist.checks.ring", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_closed_ring_with_device_passes(tmp_path):
    assert check_file(rl.write_rings(tmp_path / "ok.gds")) == []


def test_bare_ring_passes(tmp_path):
    assert check_file(rl.write_rings(tmp_path / "bare.gds", rings=[{"device": False}])) == []


def test_tap_gap_of_one_grid_step_fails(tmp_path):
    msgs = check_file(rl.write_rings(tmp_path / "gap.gds", rings=[{"gap": "tap"}]))
    assert any("tap 65/44 at (2.000, 1.500) is not a closed loop" in m for m in msgs), msgs


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_gap_in_one_metal_fails_naming_it(tmp_path, layer):
    msgs = check_file(rl.write_rings(tmp_path / f"{layer}.gds", rings=[{"gap": layer}]))
    assert msgs == [f"ring_top: {layer} is not a closed loop on the ring at (2.000, 1.500)"]


def test_small_hole_in_band_is_not_a_loop(tmp_path):
    # li1 open at the top, with a pinhole in its left side: one hole, but not around the opening
    path = rl.write_rings(tmp_path / "pin.gds", rings=[{"gap": "li1", "pinhole": "li1"}])
    assert check_file(path) == ["ring_top: li1 is not a closed loop on the ring at (2.000, 1.500)"]


def test_pinhole_in_closed_li1_passes(tmp_path):
    assert check_file(rl.write_rings(tmp_path / "pin.gds", rings=[{"pinhole": "li1"}])) == []


@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_missing_cut_fails(tmp_path, cut):
    msgs = check_file(rl.write_rings(tmp_path / "nocut.gds", rings=[{cut: False}]))
    assert msgs == [f"ring_top: ring at (2.000, 1.500) has no {cut} cut on it"]


@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_cut_on_the_other_ring_does_not_count(tmp_path, cut):
    msgs = check_file(rl.write_rings(tmp_path / "nocut2.gds", rings=[{}, {cut: False}]))
    assert msgs == [f"ring_top: ring at (8.000, 1.500) has no {cut} cut on it"]


def test_diff_outside_fails(tmp_path):
    msgs = check_file(rl.write_rings(tmp_path / "out.gds", diff_at=(5.25, 1.25)))
    assert msgs == ["ring_top: device shape on diff 65/20 at (5.250, 1.250) "
                    "lies outside every guard ring"]


def test_diff_inside_passes(tmp_path):
    assert check_file(rl.write_rings(tmp_path / "in.gds", diff_at=(1.0, 2.0))) == []


def test_locations_use_the_file_dbu(tmp_path):
    msgs = check_file(rl.write_rings(tmp_path / "dbu.gds", dbu=0.0005, diff_at=(5.25, 1.25),
                                     rings=[{"gap": "met1"}]))
    assert msgs == ["ring_top: met1 is not a closed loop on the ring at (2.000, 1.500)",
                    "ring_top: device shape on diff 65/20 at (5.250, 1.250) "
                    "lies outside every guard ring"]


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
@pytest.mark.parametrize("open_first", [True, False], ids=["open-first", "open-second"])
def test_two_rings_one_open(tmp_path, layer, open_first):
    # the open ring is drawn first and placed left, or drawn second and placed right
    rings = [{"gap": layer}, {}] if open_first else [{}, {"gap": layer}]
    open_x, closed_x = (2.0, 8.0) if open_first else (8.0, 2.0)
    msgs = check_file(rl.write_rings(tmp_path / "two.gds", rings=rings))
    where = f"at ({open_x:.3f}, 1.500)"
    if layer == "tap":
        assert f"ring_top: tap 65/44 {where} is not a closed loop" in msgs
        # the open ring's device is then outside every ring; the closed ring's is not
        assert all(f"({closed_x:.3f}, 1.500)" not in m for m in msgs), msgs
    else:
        assert msgs == [f"ring_top: {layer} is not a closed loop on the ring {where}"]


def test_two_closed_rings_pass(tmp_path):
    assert check_file(rl.write_rings(tmp_path / "two.gds", rings=[{}, {}])) == []


def test_missing_file(tmp_path):
    path = tmp_path / "nope.gds"
    assert check_file(str(path)) == [f"{path}: no such file"]


def test_no_tap_layer(tmp_path):
    msgs = check_file(str(rl.write_no_tap(tmp_path / "notap.gds")))
    assert msgs == ["no_tap: no guard ring: tap layer 65/44 is empty"]


def test_two_top_cells(tmp_path):
    path = str(rl.write_rings(tmp_path / "tops.gds", second_top=True))
    msgs = check_file(path)
    assert len(msgs) == 1 and msgs[0].startswith(path + ": ")
    assert "expected exactly one top cell, found 2" in msgs[0], msgs


def test_garbled_file():
    msgs = check_file(str(GARBLED))
    assert msgs == [f"{GARBLED}: not a GDS file (no GDS HEADER record at the start)"]


def test_cli_pass(tmp_path):
    res = run_cli(rl.write_rings(tmp_path / "ok.gds", rings=[{}, {}]))
    lines = res.stdout.splitlines()
    assert res.returncode == 0, res.stdout + res.stderr
    assert lines == ["ring check: ring_top: 2 rings closed, 4 device shapes inside",
                     "ring check: PASS"]


def test_cli_fail(tmp_path):
    good = rl.write_rings(tmp_path / "ok.gds")
    bad = rl.write_rings(tmp_path / "open.gds", rings=[{"gap": "tap"}])
    res = run_cli(good, bad)
    lines = res.stdout.splitlines()
    assert res.returncode == 1, res.stdout + res.stderr
    assert lines[0] == "ring check: ring_top: 1 ring closed, 2 device shapes inside"
    assert "ring check: ring_top: tap 65/44 at (2.000, 1.500) is not a closed loop" in lines
    assert lines[-1] == "ring check: FAIL"


def test_cli_usage():
    res = run_cli()
    assert res.returncode == 2
    assert "usage:" in res.stderr
