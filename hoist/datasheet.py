"""Accumulator datasheet"""

import argparse
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

import klayout.lay as klay
import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from hoist import build, settle
from hoist.blocks import accumulator
from hoist.loop import converter, measured
from hoist.loop.schemes import coefficient
from hoist.primitives import cap_array

CONFIGURATION = "signoff/accumulator.toml"
LAYOUT = "build/gds/accumulator.gds"
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PAGE = "accumulator.rst"
SIGNED = "SIGNOFF PASS"
PICTURE_BYTES = 200_000
DIGITS = 5

# Rows behind the pictures, and the corner of the first Bode curve
MARGIN_ROW = "phase_margin"
SETTLE_ROW = "settling"
OFFSET_ROW = "offset"
TYPICAL = "tt"

# Files that the ac and settle benches write into their run folders, with their columns
SWEEP = ("ac_sweep.txt", ("frequency", "open_gain_db", "open_phase_deg"))
FIT = ("settle_fit.txt", ("held", "start_ns", "fit_ns", "stop_ns", "centre_ns", "settle_each_ns", "mean_v",
                          "slope_v_s"))
WORST = ("settle_worst.txt", ("time_s", "out_v"))

# Agreement between a written file and the figure that its bench printed
GAIN_TOLERANCE_DB = 0.01
SETTLE_TOLERANCE_NS = 0.1
WINDOW_TOLERANCE_NS = 1.0

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
STATUS = re.compile(r"^(met|missed)( \(stretch\))?$")

# Direction and use of every pin of the subcircuit
PINS = {
    "vdd": ("supply", "analog rail"),
    "vss": ("supply", "ground"),
    "ibias": ("input", "reference current, sunk by the OTA's nfet diode"),
    "vin": ("analog", "sampled input"),
    "vdac": ("analog", "DAC level for this cycle"),
    "vcm": ("analog", "reference at the level of the virtual ground"),
    "out": ("analog", "accumulator output"),
    "phi1": ("digital", "holds the top plate of Cs on vcm while Cs samples"),
    "phi1_b": ("digital", "complement of phi1"),
    "phi2": ("digital", "joins the top plate of Cs to the virtual ground"),
    "phi2_b": ("digital", "complement of phi2"),
    "phi1d": ("digital", "delayed phi1, samples vin on the bottom plate of Cs"),
    "phi1d_b": ("digital", "complement of phi1d"),
    "phi2d": ("digital", "delayed phi2, puts vdac on the bottom plate of Cs"),
    "phi2d_b": ("digital", "complement of phi2d"),
    "rst": ("digital", "shorts Cf at the start of a conversion, so that out starts at vcm"),
    "rst_b": ("digital", "complement of rst"),
}


class RunError(ValueError):
    """A run folder that the datasheet cannot be made from"""


def number(name, text):
    """A finite float, or a RunError naming what it is"""
    try:
        return coefficient(name, text)
    except ValueError as err:
        raise RunError(str(err).replace("coefficient ", "", 1)) from None


def quantity(text, unit):
    """A SPICE value such as 5u as 5 uA"""
    match = re.fullmatch(r"([0-9.]+)([munpf]?)", str(text))
    if not match:
        raise RunError(f"{text!r} is not a plain SPICE value")
    return f"{match.group(1)} {match.group(2)}{unit}"


def shown(value):
    """A figure with the digits of the run's table"""
    return f"{value:.{DIGITS}g}"


# Configuration

def read_configuration(root, path=CONFIGURATION):
    """Corners, benches and rows of a sign-off configuration and the files it includes"""
    root = pathlib.Path(root)
    found = {"corner": [], "bench": [], "spec": []}
    pending = [path]
    while pending:
        name = pending.pop(0)
        source = root / name
        if not source.is_file():
            raise RunError(f"no configuration at {source}")
        with source.open("rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else list(included)
        for key in found:
            found[key] += data.get(key, [])
    if not found["corner"] or not found["spec"]:
        raise RunError(f"{path} has no corner or no row")
    return found


# Run folder

@dataclass
class Row:
    """A row of the specification with its limit, its values and the run's verdict on it"""
    name: str
    about: str
    unit: str
    low: float
    high: float
    stretch: bool
    corners: tuple
    values: list
    worst: tuple
    met: bool

    @property
    def limit(self):
        return limit_text(self.low, self.high)


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def read_values(path):
    """Every value of values.csv by row, each as (where, value, unit, netlist)"""
    if not path.is_file():
        raise RunError(f"no values at {path}")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: unknown columns {reader.fieldnames}")
        for line in reader:
            value = number(f"{line['row']} at {line['where']}", line["value"])
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return found


def read_table(path):
    """Every row of table.md as a dict of its columns"""
    if not path.is_file():
        raise RunError(f"no table at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or tuple(cells[0]) != TABLE_COLUMNS:
        raise RunError(f"{path}: the table does not open with {' | '.join(TABLE_COLUMNS)}")
    rows = [dict(zip(TABLE_COLUMNS, line)) for line in cells[2:]]
    if any(len(line) != len(TABLE_COLUMNS) for line in cells[2:]):
        raise RunError(f"{path}: a row does not have {len(TABLE_COLUMNS)} columns")
    return rows


def read_report(path):
    if not path.is_file():
        raise RunError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise RunError(f"{path}: {err}") from None
    if not isinstance(report.get("verdict"), str) or not isinstance(report.get("checks"), dict):
        raise RunError(f"{path} has no verdict or no checks")
    return report


def last_line(report, log=None):
    """The sign-off's last line, from its log where given, which must agree with the report"""
    verdict = f"SIGNOFF {report['verdict']}"
    if log is None:
        return verdict
    log = pathlib.Path(log)
    if not log.is_file():
        raise RunError(f"no sign-off log at {log}")
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(verdict):
        raise RunError(f"{log} does not end with the report's verdict {verdict}")
    return lines[-1]


def signed_off(line, report):
    return (line == SIGNED or line.startswith(SIGNED + " ")) and report["verdict"] == "PASS"


def read_rows(folder, configuration, report):
    """Every row of the configuration with its values from values.csv and its worst and status from table.md"""
    spec = pathlib.Path(folder) / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    benches = {bench["name"] for bench in configuration["bench"]}
    corners = tuple(corner["name"] for corner in configuration["corner"])
    rows = []
    for entry in configuration["spec"]:
        name = entry["name"]
        about = entry.get("about", name)
        if name not in values:
            raise RunError(f"values.csv has no value of the row {name}")
        found = values[name]

        # Each corner exactly once for a bench's row that is not sampled
        per_corner = entry["figure"].split(".")[0] in benches and "samples" not in entry
        row_corners = tuple(entry.get("corners", corners)) if per_corner else ()
        wheres = [where for where, *_ in found]
        if per_corner and sorted(wheres) != sorted(row_corners):
            raise RunError(f"{name}: values at {', '.join(wheres)}, against the corners {', '.join(row_corners)}")

        # Take the worst and the status as the run's table gives them
        lines = [line for line in table if line["Row"] in (about, name)]
        if len(lines) != 1:
            raise RunError(f"table.md has {len(lines)} rows for {name}")
        line = lines[0]
        status = STATUS.match(line["Status"])
        if not status:
            raise RunError(f"{name}: unknown status {line['Status']!r} in table.md")
        picked = (line["Where"], number(f"the worst of {name} in table.md", line["Worst"]))
        rows.append(Row(name, about, entry.get("unit", line["Unit"]), entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch", False)), row_corners, found, picked, status.group(1) == "met"))
    return rows


def find_row(rows, name):
    found = [row for row in rows if row.name == name]
    if len(found) != 1:
        raise RunError(f"the configuration has no row {name}")
    return found[0]


def read_columns(path, columns):
    """A file that ngspice's wrdata wrote with its vector names, as an array of the given columns"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise RunError(f"{path}: the columns are not {' '.join(columns)}")
    data = [[number(f"{path.name} line {index}", text) for text in line.split()]
            for index, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(data) < 2 or any(len(line) != len(columns) for line in data):
        raise RunError(f"{path}: fewer than two lines, or a line without {len(columns)} numbers")
    return np.array(data)


# Open-loop sweep

@dataclass
class Sweep:
    corner: str
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray

    def unity(self):
        """Frequency and phase where the gain first falls through 0 dB, by log-linear interpolation, or None"""
        for index in range(len(self.frequency) - 1):
            before, after = self.gain_db[index], self.gain_db[index + 1]
            if before >= 0 > after:
                share = before / (before - after)
                low, high = np.log10(self.frequency[index]), np.log10(self.frequency[index + 1])
                phase = self.phase_deg[index] + share * (self.phase_deg[index + 1] - self.phase_deg[index])
                return float(10 ** (low + share * (high - low))), float(phase)
        return None


def read_sweep(folder, corner):
    """The ac bench's sweep at a corner, whose 1 Hz point must be the gain that the bench printed"""
    run = pathlib.Path(folder) / "spec" / "ac" / corner
    data = read_columns(run / SWEEP[0], SWEEP[1])
    frequency, gain, phase = data.T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RunError(f"{run / SWEEP[0]}: the frequencies do not rise from above 0 Hz")
    printed = measured.read_figures(run / "run.log", ("gain_db",))["gain_db"]
    if not math.isclose(frequency[0], 1.0) or abs(gain[0] - printed) > GAIN_TOLERANCE_DB:
        raise RunError(f"{run / SWEEP[0]}: {gain[0]:.4f} dB at {frequency[0]:g} Hz, against the bench's gain_db "
                       f"of {printed:.4f} dB at 1 Hz")
    return Sweep(corner, frequency, gain, phase)


# Worst settling step

@dataclass
class Step:
    corner: str
    index: int
    start_ns: float
    fit_ns: float
    stop_ns: float
    centre_ns: float
    settle_ns: float
    mean_v: float
    slope_v_s: float
    time_s: np.ndarray
    out_v: np.ndarray

    def error_v(self):
        """Distance of the output from the fitted line"""
        return self.out_v - self.mean_v - self.slope_v_s * (self.time_s - self.centre_ns * 1e-9)

    def exit_ns(self, band=settle.BAND):
        """When the output last crosses the band about the line, from the step's start, by linear interpolation"""
        beyond = np.abs(self.error_v()) - band
        crossings = np.nonzero((beyond[:-1] > 0) != (beyond[1:] > 0))[0]
        if crossings.size == 0:
            raise RunError(f"the output of step {self.index} at {self.corner} never crosses the band")
        index = crossings[-1]
        share = beyond[index] / (beyond[index] - beyond[index + 1])
        crossing = self.time_s[index] + share * (self.time_s[index + 1] - self.time_s[index])
        return float(crossing * 1e9 - self.start_ns)


def read_step(folder, corner):
    """The worst held step of the settle bench at a corner, checked against the figures it printed"""
    log = converter.settle_log(folder, corner)
    printed = measured.read_figures(log, ("settle_ns", "settle_step"))
    index = printed["settle_step"]
    fits = read_columns(log.parent / FIT[0], FIT[1])
    chosen = [line for line in fits if line[0] == index]
    if index != round(index) or len(chosen) != 1:
        raise RunError(f"{log.parent / FIT[0]} has no single line for the bench's settle_step {index:g}")
    _, start, fit, stop, centre, each, mean, slope = chosen[0]
    if abs(each - printed["settle_ns"]) > SETTLE_TOLERANCE_NS:
        raise RunError(f"{log.parent / FIT[0]}: step {index:g} settles in {each:.3f} ns, against the bench's "
                       f"settle_ns of {printed['settle_ns']:.3f} ns")
    wave = read_columns(log.parent / WORST[0], WORST[1])
    time_s, out_v = wave.T
    if (np.any(np.diff(time_s) <= 0) or abs(time_s[0] * 1e9 - start) > WINDOW_TOLERANCE_NS
            or abs(time_s[-1] * 1e9 - stop) > WINDOW_TOLERANCE_NS):
        raise RunError(f"{log.parent / WORST[0]} does not run from {start:g} ns to {stop:g} ns")
    step = Step(corner, int(index), start, fit, stop, centre, printed["settle_ns"], mean, slope, time_s, out_v)
    if abs(step.exit_ns() - step.settle_ns) > SETTLE_TOLERANCE_NS:
        raise RunError(f"{log.parent / WORST[0]}: the output last leaves the band at {step.exit_ns():.3f} ns, "
                       f"against the bench's settle_ns of {step.settle_ns:.3f} ns")
    return step


# Offset seeds

@dataclass
class Seeds:
    corner: str
    values: np.ndarray
    unit: str

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        """Sample standard deviation, as the sign-off takes it"""
        return float(np.std(self.values, ddof=1))


def read_seeds(folder, row, entry):
    """Every seed's figure of a sampled row, whose mean and 3 sigma must be the row's two values"""
    bench, figure = entry["figure"].split(".")
    samples = entry.get("samples")
    if entry.get("statistic") != "3sigma" or not samples:
        raise RunError(f"{row.name} is not a row of 3 sigma over samples")
    corners = {where.split(",")[0].strip() for where, *_ in row.values}
    if len(corners) != 1:
        raise RunError(f"{row.name}: values at more than one corner")
    corner = corners.pop()
    base = pathlib.Path(folder) / "spec" / bench
    runs = sorted(base.glob(f"{corner}_sample_*"))
    if len(runs) != samples:
        raise RunError(f"{base} holds {len(runs)} samples at {corner}, against the row's {samples}")
    values = np.array([measured.read_figures(base / f"{corner}_sample_{seed}" / "run.log", (figure,))[figure]
                       for seed in range(1, samples + 1)])
    seeds = Seeds(corner, values, row.unit)
    bounds = sorted(value for _, value, _, _ in row.values)
    expected = [seeds.mean - 3 * seeds.sigma, seeds.mean + 3 * seeds.sigma]
    if len(bounds) != 2 or not np.allclose(bounds, expected, rtol=1e-6, atol=1e-9):
        raise RunError(f"{row.name}: the seeds give {expected[0]:.5g} to {expected[1]:.5g}, values.csv "
                       f"{', '.join(shown(value) for value in bounds)}")
    return seeds


# Pictures

def check_size(path, limit=PICTURE_BYTES):
    size = pathlib.Path(path).stat().st_size
    if size >= limit:
        raise RunError(f"{path} is {size} bytes, not under {limit}")
    return size


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    return check_size(path)


def plot_bode(sweeps, path):
    figure = Figure(figsize=(8, 6))
    gain, phase = figure.subplots(2, 1, sharex=True)
    for sweep in sweeps:
        gain.semilogx(sweep.frequency, sweep.gain_db, label=sweep.corner)
        phase.semilogx(sweep.frequency, sweep.phase_deg, label=sweep.corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
    figure.tight_layout()
    return save(figure, path)


def plot_step(step, path):
    figure = Figure(figsize=(8, 6))
    output, error = figure.subplots(2, 1, sharex=True)
    since = step.time_s * 1e9 - step.start_ns
    line = step.out_v - step.error_v()
    output.plot(since, step.out_v, label="out")
    output.plot(since, line, linestyle="--", label="fitted line")
    output.set_ylabel("out (V)")
    band_uv = settle.BAND * 1e6
    error.plot(since, step.error_v() * 1e6, label="out less the fitted line")
    for axes in (output, error):
        axes.axvspan(step.fit_ns - step.start_ns, step.stop_ns - step.start_ns, color="grey", alpha=0.15,
                     label="fitted window" if axes is output else None)
    output.legend()
    for sign in (+1, -1):
        error.axhline(sign * band_uv, color="red", linewidth=0.8, label=f"band of {band_uv:g} uV" if sign > 0 else None)
    error.axvline(step.settle_ns, color="grey", linestyle=":", label=f"settle_ns = {step.settle_ns:.1f} ns")
    error.set_ylim(-5 * band_uv, 5 * band_uv)
    error.set_ylabel("distance (uV)")
    error.set_xlabel(f"time from the start of step {step.index} (ns)")
    error.legend(loc="upper right")
    for axes in (output, error):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    return save(figure, path)


def plot_seeds(seeds, row, path):
    figure = Figure(figsize=(8, 4.5))
    axes = figure.subplots()
    axes.hist(seeds.values, bins=np.histogram_bin_edges(seeds.values, bins="auto"), edgecolor="black")
    axes.axvline(seeds.mean, color="black", label=f"mean {seeds.mean:.3f} {seeds.unit}")
    for sign in (+1, -1):
        axes.axvline(seeds.mean + sign * 3 * seeds.sigma, color="black", linestyle="--",
                     label="mean plus and minus 3 sigma" if sign > 0 else None)
    for bound in (row.low, row.high):
        if bound is not None:
            axes.axvline(bound, color="red", linestyle=":", label="limit" if bound == row.high else None)
    axes.set_xlabel(f"{row.name} ({seeds.unit}) at {seeds.corner}")
    axes.set_ylabel("seeds")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend()
    figure.tight_layout()
    return save(figure, path)


def plot_layout(gds, properties, path, width=900):
    """The layout with the kit's layer colours, every level of hierarchy drawn, and its size in um"""
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    if box.empty():
        raise RunError(f"{gds} draws nothing")
    frame = box.enlarged(2, 2)
    view.save_image_with_options(str(path), width, round(width * frame.height() / frame.width()), 0, 0, 0,
                                 frame, False)
    check_size(path)
    return box.width(), box.height()


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = pathlib.Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise RunError(f"no layer properties at {path}")
    return path


def check_layout(root, report, layout=LAYOUT):
    """The layout must be the one that the run judged"""
    path = pathlib.Path(root) / layout
    recorded = report.get("inputs", {}).get(layout)
    if not path.is_file() or recorded is None:
        raise RunError(f"no layout at {path}, or none that the report records")
    if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
        raise RunError(f"{path} is not the layout that the run judged")
    return path


# Page

def list_table(header, rows, widths=None):
    """A list-table, with no header row where header is None"""
    lines = [".. list-table::", f"   :header-rows: {0 if header is None else 1}"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in ([] if header is None else [header]) + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def section(title, level="-"):
    return f"{title}\n{level * len(title)}\n"


def commit_of(root, given=None, out=None):
    """The commit named on the command line, or the project's HEAD, marked when tracked files other than OUT differ"""
    if given:
        return given
    root = pathlib.Path(root).resolve()
    paths = ["--", "."]
    if out and pathlib.Path(out).resolve().is_relative_to(root):
        paths.append(f":!{pathlib.Path(out).resolve().relative_to(root)}")
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", *paths], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as err:
        raise RunError(f"no commit given, and git cannot name the project's: {err}") from None
    commit = head.stdout.strip()
    return f"{commit} with uncommitted changes" if state.stdout.strip() else commit


def status_text(row, signed):
    word = "met" if row.met else "missed"
    if not signed:
        word = f"{word} in this run, not signed off"
    return f"{word} (stretch)" if row.stretch else word


def function_text():
    units = {group: cap_array.count(accumulator.CAPACITORS, group) for group in ("a", "b")}
    array = f"cap_array_{accumulator.CAPACITORS}"
    return (
        "The accumulator is a switched-capacitor integrator with bottom-plate sampling around the OTA, the first "
        "accumulator of the second-order ramp converter. In phi1 Cs samples vin on its bottom plate while its top "
        "plate sits at vcm. In phi2 its top plate joins the virtual ground and its bottom plate moves to vdac, so "
        f"that each clock period of {accumulator.PERIOD} ns adds a1 (vin - vdac) to the output. rst shorts Cf at "
        f"the start of a conversion and sets the output to vcm. Cs is the {units['a']}-unit group of {array} and Cf "
        f"its {units['b']}-unit group, so a1 = Cs / Cf = {accumulator.gain():g}.\n")


def pin_rows():
    if set(PINS) != set(accumulator.PORTS):
        raise RunError("the datasheet's pins are not the subcircuit's ports")
    bias = quantity(build.OTA["bias"], "A")
    rows = []
    for position, pin in enumerate(accumulator.PORTS, start=1):
        direction, use = PINS[pin]
        use = {"ibias": f"{bias} {use}", "vcm": f"{build.OTA['common_mode']} V {use}"}.get(pin, use)
        rows.append([str(position), pin, direction, use])
    return rows


def phase_text():
    phases = accumulator.PHASES
    rows = [[name, f"{rise} ns", f"{fall} ns"] for name, (rise, fall) in phases.items()]
    first_gap = phases["phi2"][0] - phases["phi1d"][1]
    second_gap = accumulator.PERIOD + phases["phi1"][0] - phases["phi2d"][1]
    delay = phases["phi1d"][1] - phases["phi1"][1]
    text = (f"A clock period is {accumulator.PERIOD} ns, and each phase's complement is its inverse. phi1 falls "
            f"{delay} ns before phi1d, and phi2 {phases['phi2d'][1] - phases['phi2'][1]} ns before phi2d, so the "
            "top-plate switches open first and the charge they leave does not depend on the signal. phi2 rises "
            f"{first_gap} ns after phi1d falls, and the next phi1 {second_gap} ns after phi2d falls. The settle bench "
            f"holds rst high for the first {settle.RESET_OPEN} ns of a conversion.\n")
    return list_table(["phase", "high from", "high to"], rows), text


def corner_rows(configuration):
    rows = []
    for corner in configuration["corner"]:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return rows


def page(run, rows, configuration, line, signed, commit, pictures, command):
    """The datasheet's text"""
    parts = [section("Accumulator datasheet", "="),
             f"This page and its pictures are generated by ``{command}`` from one sign-off run folder, a run of "
             f"``signoff run {run['configuration']}``. Regenerate them rather than edit them.\n",
             list_table(None, [["commit", commit], ["configuration", run["configuration"]],
                               ["run folder", run["folder"]], ["sign-off's last line", line]], widths=[30, 70])]
    if signed:
        parts.append(f"The run's last line is {SIGNED}, so the run is signed off.\n")
    else:
        parts.append(f"**This run is not signed off.** Its last line is {line}, not {SIGNED}, so nothing on this "
                     "page is signed off. Each row's status says only what this run measured.\n")

    parts += [section("Function"), function_text()]
    parts += [section("Pins"), "The pins are in the order of the subcircuit's ports.\n",
              list_table(["", "pin", "direction", "use"], pin_rows(), widths=[6, 14, 14, 66])]
    table, text = phase_text()
    parts += [section("Phases"), table, text]

    # Specification with the worst of every row
    parts += [section("Specification"),
              "The sign-off measures each row on the RC extraction of the layout, at every corner unless its place "
              "says otherwise. A binding row gates the sign-off, and a stretch row is printed and gates nothing. The "
              "worst value is the one of least margin to the row's limit.\n",
              list_table(["row", "limit", "worst", "unit", "where", "status"],
                         [[row.about, row.limit, shown(row.worst[1]), row.unit, row.worst[0], status_text(row, signed)]
                          for row in rows], widths=[34, 14, 10, 8, 18, 16])]
    elsewhere = sorted({netlist for row in rows for *_, netlist in row.values} - {"layout"})
    if elsewhere:
        parts.append(f"Some values were taken on a netlist other than the layout's ({', '.join(elsewhere)}).\n")

    # Values at each corner
    names = tuple(corner["name"] for corner in configuration["corner"])
    parts += [section("Corners"), list_table(["corner", "process", "vdd", "temperature", "passives"],
                                             corner_rows(configuration))]
    per_corner = [row for row in rows if row.corners]
    once = [row for row in rows if not row.corners]
    parts += [section("Values at each corner"),
              list_table(["row", "unit", *names],
                         [[row.name, row.unit,
                           *[shown(dict((where, value) for where, value, *_ in row.values)[name])
                             if name in row.corners else "not run" for name in names]] for row in per_corner])]
    if once:
        parts += ["These rows are measured once, where each says.\n",
                  list_table(["row", "unit", "where", "values"],
                             [[row.name, row.unit, row.values[0][0],
                               ", ".join(shown(value) for _, value, *_ in row.values)] for row in once])]

    # Pictures
    bode, step, seeds, layout = (pictures[key] for key in ("bode", "step", "seeds", "layout"))
    parts += [section("Open-loop gain and phase"),
              f"The ac bench sweeps the OTA open loop with its {quantity(build.OTA['load'], 'F')} load, its output "
              f"held at {build.OTA['common_mode']} V, at {bode['text']}.\n",
              f".. image:: {bode['file']}\n   :alt: open-loop gain and phase of the OTA\n",
              list_table(["corner", "gain at 1 Hz", "unity-gain frequency", "phase there"], bode["rows"])]
    parts += [section("Worst settling step"),
              f"Step {step['step'].index} of the settle bench at {step['step'].corner} settles last, "
              f"{step['step'].settle_ns:.1f} ns after its start. The lower plot shows the output less the line "
              f"fitted to the last {settle.FIT} ns of the held phase, against the band of "
              f"{settle.BAND * 1e6:g} uV about it.\n",
              f".. image:: {step['file']}\n   :alt: the worst settling step\n"]
    parts += [section(f"Offset over {len(seeds['seeds'].values)} seeds"),
              f"The offset bench runs at {seeds['seeds'].corner} with {len(seeds['seeds'].values)} fixed seeds. "
              f"Their mean is {seeds['seeds'].mean:.4g} {seeds['seeds'].unit} and their sample standard deviation "
              f"{seeds['seeds'].sigma:.4g} {seeds['seeds'].unit}.\n",
              f".. image:: {seeds['file']}\n   :alt: histogram of the offset seeds\n"]
    parts += [section("Layout"),
              f"The layout the run judged is {layout['width']:g} um wide and {layout['height']:g} um high, drawn "
              "with the kit's layer colours.\n",
              f".. image:: {layout['file']}\n   :alt: layout of the accumulator\n"]
    return "\n".join(parts)


def generate(folder, out, root=".", commit=None, log=None, configuration_path=CONFIGURATION, layout=LAYOUT,
             command=None):
    """Read and check the whole run folder, then write the page and its pictures into out"""
    root, folder, out = pathlib.Path(root), pathlib.Path(folder), pathlib.Path(out)

    # Drop the former page first, so that a run that fails leaves none
    (out / PAGE).unlink(missing_ok=True)
    configuration = read_configuration(root, configuration_path)
    report = read_report(folder / "report.json")
    line = last_line(report, log)
    signed = signed_off(line, report)
    rows = read_rows(folder, configuration, report)
    named = commit_of(root, commit, out)
    gds = check_layout(root, report, layout)
    properties = layer_properties()

    # Sweeps at tt and at the corner of least phase margin, the worst step and the seeds
    margin_corner = find_row(rows, MARGIN_ROW).worst[0]
    sweeps = [read_sweep(folder, corner) for corner in dict.fromkeys((TYPICAL, margin_corner))]
    step = read_step(folder, find_row(rows, SETTLE_ROW).worst[0])
    offset_row = find_row(rows, OFFSET_ROW)
    entry = next(entry for entry in configuration["spec"] if entry["name"] == OFFSET_ROW)
    seeds = read_seeds(folder, offset_row, entry)

    # Pictures
    out.mkdir(parents=True, exist_ok=True)
    plot_bode(sweeps, out / "ota_bode.png")
    plot_step(step, out / "settle_step.png")
    plot_seeds(seeds, offset_row, out / "offset_seeds.png")
    width, height = plot_layout(gds, properties, out / "layout.png")

    bode_rows = []
    for sweep in sweeps:
        unity = sweep.unity()
        crossing = ("above the sweep", "") if unity is None else (f"{unity[0] / 1e6:.4g} MHz", f"{unity[1]:.4g} deg")
        bode_rows.append([sweep.corner, f"{sweep.gain_db[0]:.4g} dB", *crossing])
    where = TYPICAL if margin_corner == TYPICAL else f"{TYPICAL} and at {margin_corner}"
    pictures = {"bode": {"file": "ota_bode.png", "rows": bode_rows,
                         "text": f"{where}, the corner of least margin in the row {MARGIN_ROW}"},
                "step": {"file": "settle_step.png", "step": step},
                "seeds": {"file": "offset_seeds.png", "seeds": seeds},
                "layout": {"file": "layout.png", "width": width, "height": height}}
    command = command or f"python -m hoist.datasheet {folder} {out}"
    run = {"configuration": configuration_path, "folder": str(folder)}
    path = out / PAGE
    path.write_text(page(run, rows, configuration, line, signed, named, pictures, command))
    return path, signed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m hoist.datasheet", description=__doc__)
    parser.add_argument("run", help="the sign-off run folder, build/signoff/accumulator")
    parser.add_argument("out", help="the folder for the page and its pictures")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--commit", help="the commit the run was made on; the project's HEAD without it")
    parser.add_argument("--log", help="the sign-off's output, whose last line the page names")
    parser.add_argument("--configuration", default=CONFIGURATION)
    parser.add_argument("--layout", default=LAYOUT)
    arguments = sys.argv[1:] if arguments is None else arguments
    options = parser.parse_args(arguments)
    print(f"datasheet: {options.run} into {options.out}")
    began = time.monotonic()
    try:
        path, signed = generate(options.run, options.out, options.root, options.commit, options.log,
                                options.configuration, options.layout,
                                shlex.join(["python", "-m", "hoist.datasheet", *arguments]))
    except (RunError, ValueError) as err:
        print(f"datasheet: {err}")
        return 1
    state = "signed off" if signed else "not signed off"
    print(f"datasheet: {path} written, {state}, in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
