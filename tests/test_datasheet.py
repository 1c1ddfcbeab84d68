"""Datasheet generator against a small run folder"""

import hashlib
import json
import math
import pathlib
import re
import shutil

import klayout.db as kdb
import numpy as np
import pytest

from cases.bench_runs import run_bench
from hoist import datasheet
from hoist.blocks import accumulator
from test_settle_bench import one_pole, run_ideal

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
CORNERS = ("tt", "ss_hot", "ff_cold")
ABOUT = {"dc_gain": "open-loop gain at an output of 0.9 V", "phase_margin": "least margin of the networks",
         "settling": "to 0.01% of a full-scale output step", "area": "the whole block",
         "offset": "input offset, mean plus and minus three sigma over 5 fixed seeds",
         "psrr": "supply rejection at 1 MHz"}
STATUS = {"dc_gain": "met", "phase_margin": "met", "settling": "met", "area": "met", "offset": "met (stretch)",
          "psrr": "missed (stretch)"}
PICTURES = ("ota_bode.png", "settle_step.png", "offset_seeds.png", "layout.png")


def draw_layout(path, width_um=120):
    """A box on metal 1 as the accumulator"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(accumulator.NAME)
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, width_um * 1000, 100000))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def project(tmp_path):
    """A project root with the test run, its configuration and the layout that its report records"""
    root = tmp_path / "project"
    run = root / "build" / "signoff" / "accumulator"
    shutil.copytree(CASE / "run", run)
    (root / "signoff").mkdir()
    shutil.copy(CASE / "accumulator.toml", root / datasheet.CONFIGURATION)
    gds = root / datasheet.LAYOUT
    draw_layout(gds)
    report = json.loads((run / "report.json").read_text())
    report["inputs"][datasheet.LAYOUT] = hashlib.sha256(gds.read_bytes()).hexdigest()
    (run / "report.json").write_text(json.dumps(report))
    return root, run


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def generate(root, run, *extra):
    out = root / "doc" / "datasheet"
    code = datasheet.main([str(run), str(out), "--root", str(root), "--commit", COMMIT, *extra])
    page = out / datasheet.PAGE
    return code, page.read_text() if page.is_file() else None


def table(text, first):
    """The rows of the list-table whose header opens with the given cell"""
    blocks = text.split(".. list-table::")[1:]
    for block in blocks:
        rows = []
        for line in block.splitlines()[1:]:
            if line.startswith("   * - "):
                rows.append([line[7:]])
            elif line.startswith("     - "):
                rows[-1].append(line[7:])
            elif rows and not line.strip():
                break
        if rows and rows[0][0] == first:
            return rows
    raise AssertionError(f"no table opens with {first!r}")


@pytest.fixture
def made(tmp_path):
    root, run = project(tmp_path)
    code, page = generate(root, run)
    assert code == 0
    return root, page


# The page of a sound run

def test_page_names_the_run(made):
    print("datasheet: the header names the commit, the configuration and the sign-off's last line")
    _, page = made
    header = dict(table(page, "commit"))
    assert header["commit"] == COMMIT
    assert header["configuration"] == datasheet.CONFIGURATION
    assert header["sign-off's last line"] == "SIGNOFF PASS"
    assert "not signed off" not in page


def test_page_holds_every_row_with_its_worst_and_status(made):
    print("datasheet: every row of the test run, its limit, worst value, corner and status")
    _, page = made
    rows = {row[0]: row for row in table(page, "row")[1:]}
    assert set(rows) == set(ABOUT.values())
    for name, about in ABOUT.items():
        assert rows[about][5] == STATUS[name], rows[about]
    assert rows[ABOUT["settling"]][1:5] == ["at most 400", "210", "ns", "ss_hot"]
    assert rows[ABOUT["offset"]][1:5] == ["at least -5, at most 5", "2.5", "mV", "tt, 3sigma of 5 samples"]


def test_page_holds_every_corner(made):
    print("datasheet: each row's value at each corner of the test run, and the rows measured once")
    _, page = made
    values = page.split("Values at each corner")[1]
    rows = table(values, "row")
    assert rows[0] == ["row", "unit", *CORNERS]
    found = {row[0]: row[2:] for row in rows[1:]}
    assert set(found) == {"dc_gain", "phase_margin", "settling", "psrr"}
    assert found["dc_gain"] == ["79.5", "78.2", "80.1"]
    assert found["settling"] == ["180.2", "210", "195.5"]
    assert found["psrr"] == ["22.2", "19", "25"]
    once = table(values.split("measured once")[1], "row")
    assert once[1:] == [["area", "um2", "the bounding box of accumulator", "12000"],
                        ["offset", "mV", "tt, 3sigma of 5 samples", "-1.1, 2.5"]]


def test_pictures_are_written_under_their_limit(made):
    print(f"datasheet: the four pictures are written, each under {datasheet.PICTURE_BYTES} bytes")
    root, page = made
    for name in PICTURES:
        path = root / "doc" / "datasheet" / name
        assert 0 < path.stat().st_size < datasheet.PICTURE_BYTES
        assert f".. image:: {name}" in page


# Runs that must fail or read as not signed off

def test_missing_row_fails(tmp_path, capsys):
    print("datasheet: a row missing from values.csv fails")
    root, run = project(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("psrr,")))
    code, page = generate(root, run)
    assert code == 1 and page is None
    assert "values.csv has no value of the row psrr" in capsys.readouterr().out


def test_failed_run_leaves_no_former_page(tmp_path):
    print("datasheet: a run that fails removes the page that a former run left")
    root, run = project(tmp_path)
    assert generate(root, run)[0] == 0
    edit(run / "spec" / "values.csv", "dc_gain,ss_hot,78.2,", "dc_gain,ss_hot,garbled,")
    code, page = generate(root, run)
    assert code == 1 and page is None


def test_missing_corner_fails(tmp_path, capsys):
    print("datasheet: a row without its value at one corner fails")
    root, run = project(tmp_path)
    edit(run / "spec" / "values.csv", "settling,ff_cold,195.5,ns,layout\n", "")
    code, page = generate(root, run)
    assert code == 1 and page is None
    assert "settling: values at tt, ss_hot" in capsys.readouterr().out


@pytest.mark.parametrize("garbled", ["78.2.1", "nan", ""])
def test_garbled_value_fails(tmp_path, garbled):
    print(f"datasheet: the worst dc_gain printed as {garbled!r} in values.csv fails")
    root, run = project(tmp_path)
    edit(run / "spec" / "values.csv", "dc_gain,ss_hot,78.2,", f"dc_gain,ss_hot,{garbled},")
    code, page = generate(root, run)
    assert code == 1 and page is None


@pytest.mark.parametrize("old, new", [("| 78.2 | dB | ss_hot | 78.2 | 80.1 | met |", "| 78.2 | dB | ss_hot | 78.2 | "
                                       "80.1 | pending |"),
                                      ("| 210 | ns | ss_hot |", "| 21O | ns | ss_hot |")])
def test_garbled_table_fails(tmp_path, old, new):
    print(f"datasheet: table.md with {new!r} in place of {old!r} fails")
    root, run = project(tmp_path)
    edit(run / "spec" / "table.md", old, new)
    code, page = generate(root, run)
    assert code == 1 and page is None


@pytest.mark.parametrize("verdict", ["OPEN", "FAIL", "PARTIAL"])
def test_run_not_passed_is_not_signed_off(tmp_path, verdict):
    print(f"datasheet: a run whose last line is SIGNOFF {verdict} prints no row as met and says it is not signed off")
    root, run = project(tmp_path)
    edit(run / "report.json", '"verdict": "PASS"', f'"verdict": "{verdict}"')
    code, page = generate(root, run)
    assert code == 0
    assert dict(table(page, "commit"))["sign-off's last line"] == f"SIGNOFF {verdict}"
    assert "**This run is not signed off.**" in page
    assert "so every figure below is signed off" not in page
    for row in table(page, "row")[1:]:
        if len(row) == 6:
            assert row[5] not in ("met", "met (stretch)")
            assert "not signed off" in row[5]


def test_log_that_disagrees_with_the_report_fails(tmp_path, capsys):
    print("datasheet: a sign-off log ending in SIGNOFF FAIL beside a report of PASS fails")
    root, run = project(tmp_path)
    log = tmp_path / "signoff.log"
    log.write_text("PASS  spec\nSIGNOFF FAIL accumulator: 1 failed\n")
    code, page = generate(root, run, "--log", str(log))
    assert code == 1 and page is None
    assert "does not end with the report's verdict SIGNOFF PASS" in capsys.readouterr().out


def test_log_names_the_whole_last_line(tmp_path):
    print("datasheet: a sign-off log's whole last line is named in the header")
    root, run = project(tmp_path)
    log = tmp_path / "signoff.log"
    log.write_text("PASS  spec\nSIGNOFF PASS accumulator: 6 passed\n\n")
    code, page = generate(root, run, "--log", str(log))
    assert code == 0
    assert dict(table(page, "commit"))["sign-off's last line"] == "SIGNOFF PASS accumulator: 6 passed"


def test_layout_other_than_the_run_fails(tmp_path, capsys):
    print("datasheet: a layout drawn again after the run fails")
    root, run = project(tmp_path)
    draw_layout(root / datasheet.LAYOUT, width_um=121)
    code, page = generate(root, run)
    assert code == 1 and page is None
    assert "is not the layout that the run judged" in capsys.readouterr().out


# Figures that the generator computes itself

def test_seeds_by_hand(tmp_path):
    print("datasheet: the five seeds 0.5, 1.0, -0.2, 0.8 and 1.4 mV have mean 0.7 and sample sigma 0.6 by hand")
    root, run = project(tmp_path)
    configuration = datasheet.read_configuration(root)
    report = datasheet.read_report(run / "report.json")
    row = datasheet.find_row(datasheet.read_rows(run, configuration, report), "offset")
    entry = next(entry for entry in configuration["spec"] if entry["name"] == "offset")
    seeds = datasheet.read_seeds(run, row, entry)
    assert seeds.values.tolist() == [0.5, 1.0, -0.2, 0.8, 1.4]
    assert seeds.mean == pytest.approx(0.7, abs=1e-12)
    assert seeds.sigma == pytest.approx(0.6, abs=1e-12)
    counts, _ = np.histogram(seeds.values, bins=np.histogram_bin_edges(seeds.values, bins="auto"))
    assert counts.sum() == 5


def test_missing_seed_fails(tmp_path, capsys):
    print("datasheet: a missing offset seed fails")
    root, run = project(tmp_path)
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_3")
    assert generate(root, run)[0] == 1
    assert "holds 4 samples at tt, against the row's 5" in capsys.readouterr().out


def test_seed_that_disagrees_with_the_row_fails(tmp_path, capsys):
    print("datasheet: a seed whose figure does not give the row's mean and 3 sigma fails")
    root, run = project(tmp_path)
    edit(run / "spec" / "offset" / "tt_sample_5" / "run.log", "vos_mv = 1.4", "vos_mv = 1.5")
    assert generate(root, run)[0] == 1
    assert "offset: the seeds give" in capsys.readouterr().out


def test_unity_gain_by_hand(tmp_path):
    # From 18 dB at 100 kHz to -2 dB at 1 MHz, 0 dB lies 0.9 of a decade on, where the phase is -90 - 0.9 * 20
    print("datasheet: the tt sweep crosses 0 dB at 10^5.9 Hz and -108 deg by hand")
    _, run = project(tmp_path)
    frequency, phase = datasheet.read_sweep(run, "tt").unity()
    assert frequency == pytest.approx(10 ** 5.9, rel=1e-9)
    assert phase == pytest.approx(-108.0, abs=1e-9)


def test_sweep_that_disagrees_with_the_bench_fails(tmp_path):
    print("datasheet: a sweep whose 1 Hz gain is not the ac bench's gain_db fails")
    _, run = project(tmp_path)
    edit(run / "spec" / "ac" / "tt" / "run.log", "gain_db = 7.95", "gain_db = 7.96")
    with pytest.raises(datasheet.RunError, match="against the bench's gain_db"):
        datasheet.read_sweep(run, "tt")


@pytest.mark.parametrize("printed, passes", [("79.509", True), ("79.511", False), ("79.491", True), ("79.489", False)])
def test_sweep_gain_just_inside_and_past_its_tolerance(tmp_path, printed, passes):
    print(f"datasheet: a sweep of 79.5 dB at 1 Hz beside a gain_db of {printed} dB "
          f"{'passes' if passes else 'fails'} against {datasheet.GAIN_TOLERANCE_DB} dB")
    _, run = project(tmp_path)
    edit(run / "spec" / "ac" / "tt" / "run.log", "gain_db = 7.9500000000e+01", f"gain_db = {printed}")
    if passes:
        assert datasheet.read_sweep(run, "tt").gain_db[0] == pytest.approx(79.5)
    else:
        with pytest.raises(datasheet.RunError, match="against the bench's gain_db"):
            datasheet.read_sweep(run, "tt")


def test_missing_sweep_fails(tmp_path, capsys):
    print("datasheet: a missing sweep at the corner of least phase margin fails")
    root, run = project(tmp_path)
    (run / "spec" / "ac" / "ff_cold" / "ac_sweep.txt").unlink()
    assert generate(root, run)[0] == 1
    assert "no file" in capsys.readouterr().out


def test_settling_by_hand(tmp_path):
    # Between 200 and 220 ns the output lies 100 and 20 uV from the line, so it crosses 60 uV at 210 ns
    print("datasheet: step 2 of the test run leaves the 60 uV band last at 210 ns by hand")
    _, run = project(tmp_path)
    step = datasheet.read_step(run, "ss_hot")
    assert step.index == 2
    assert step.exit_ns() == pytest.approx(210.0, abs=1e-6)
    assert step.error_v()[[5, 6, 7]] * 1e6 == pytest.approx([-100.0, -20.0, 30.0], abs=1e-3)


def test_settle_waveform_that_disagrees_with_the_bench_fails(tmp_path):
    print("datasheet: a waveform that leaves the band at 230 ns beside a settle_ns of 210 ns fails")
    _, run = project(tmp_path)
    edit(run / "spec" / "settle" / "ss_hot" / "settle_worst.txt", "8.99945200e-01", "8.99895200e-01")
    with pytest.raises(datasheet.RunError, match="last leaves the band at 230.000 ns"):
        datasheet.read_step(run, "ss_hot")


@pytest.mark.parametrize("printed, passes", [("210.09", True), ("210.11", False), ("209.91", True), ("209.89", False)])
def test_settle_ns_just_inside_and_past_its_tolerance(tmp_path, printed, passes):
    print(f"datasheet: a step that leaves the band at 210 ns beside a settle_ns of {printed} ns "
          f"{'passes' if passes else 'fails'} against {datasheet.SETTLE_TOLERANCE_NS} ns")
    _, run = project(tmp_path)
    edit(run / "spec" / "settle" / "ss_hot" / "run.log", "settle_ns = 2.1000000e+02", f"settle_ns = {printed}")
    if passes:
        assert datasheet.read_step(run, "ss_hot").exit_ns() == pytest.approx(210.0, abs=1e-6)
    else:
        with pytest.raises(datasheet.RunError, match="against the bench's settle_ns"):
            datasheet.read_step(run, "ss_hot")


def test_settle_step_without_its_line_fails(tmp_path):
    print("datasheet: a settle_step whose fitted line settles at another time fails")
    _, run = project(tmp_path)
    edit(run / "spec" / "settle" / "ss_hot" / "run.log", "settle_step = 2.0", "settle_step = 1.0")
    with pytest.raises(datasheet.RunError, match="step 1 settles in 150.000 ns"):
        datasheet.read_step(run, "ss_hot")


@pytest.mark.parametrize("size, passes", [(datasheet.PICTURE_BYTES - 1, True), (datasheet.PICTURE_BYTES, False)])
def test_picture_size_limit(tmp_path, size, passes):
    print(f"datasheet: a picture of {size} bytes {'passes' if passes else 'fails'} the limit of "
          f"{datasheet.PICTURE_BYTES}")
    path = tmp_path / "picture.png"
    path.write_bytes(b"0" * size)
    if passes:
        assert datasheet.check_size(path) == size
    else:
        with pytest.raises(datasheet.RunError):
            datasheet.check_size(path)


# Code and configuration behind the page

def test_pins_follow_the_subcircuit():
    print("datasheet: the pin table lists the subcircuit's ports in order")
    assert [row[1] for row in datasheet.pin_rows()] == list(accumulator.PORTS)


def test_project_configuration_reads():
    print("datasheet: the project's configuration has tt and the rows behind the pictures, each with a limit")
    configuration = datasheet.read_configuration(ROOT)
    assert datasheet.TYPICAL in [corner["name"] for corner in configuration["corner"]]
    names = [entry["name"] for entry in configuration["spec"]]
    assert {datasheet.MARGIN_ROW, datasheet.SETTLE_ROW, datasheet.OFFSET_ROW} <= set(names)
    assert all("min" in entry or "max" in entry for entry in configuration["spec"])


# Files that the benches write into their run folders

def test_ac_bench_writes_its_sweep(tmp_path):
    gm, capacitance = 1e-3, 1e-9 + 1e-12
    unity = gm / (2 * math.pi * capacitance)
    print(f"ac bench: 1 mS into 10 MOhm and 1 nF beside the 1 pF load writes a sweep through 0 dB at "
          f"{unity / 1e3:.1f} kHz by hand")
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    stand_in = (".subckt ota vdd vss ibias inp inn out\nrbias ibias vss 100k\ngstage vss out inp inn 1m\n"
                "routput out level 10meg\nvlevel level vss 0.9\ncextra out vss 1n\n.ends\n")
    found, output = run_bench(folder, "ac", 1.8, stand_in)
    (folder / "run.log").write_text(output)
    sweep = datasheet.read_sweep(tmp_path, "tt")
    assert sweep.gain_db[0] == pytest.approx(found["gain_db"], abs=1e-4)
    assert sweep.frequency[-1] == pytest.approx(1e9)
    assert sweep.unity()[0] == pytest.approx(unity, rel=0.01)
    assert sweep.unity()[1] == pytest.approx(-90.0, abs=1.0)


def test_settle_bench_writes_its_worst_step(tmp_path):
    print("settle bench: a one-pole stand-in writes a worst step that leaves the band at its settle_ns")
    folder = tmp_path / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    found, output = run_ideal(folder, one_pole("100u"))
    (folder / "run.log").write_text(output)
    step = datasheet.read_step(tmp_path, "tt")
    assert step.index == found["settle_step"]
    assert step.exit_ns() == pytest.approx(found["settle_ns"], abs=datasheet.SETTLE_TOLERANCE_NS)
    assert re.search(r"^ *held ", (folder / datasheet.FIT[0]).read_text(), re.M)
    assert (folder / datasheet.WORST[0]).stat().st_size < 100_000
