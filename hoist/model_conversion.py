"""Model's conversion codes against the loop model"""

import math
import pathlib
import re
import sys
from dataclasses import dataclass

from hoist import model_compare, settle
from hoist.blocks import accumulator
from hoist.loop import converter, first_order, measured, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "studies" / "model_conversion" / "decks"
DECK = "conversion"
SIGNOFF = "build/signoff/accumulator"
STUDY = "build/study/model_conversion"

# Codes of the model and of the loop model may differ by this many cycles
TOLERANCE = 1

# The study runs a reset cycle before the conversion, and the settle bench runs to the stop of its schedule
MODEL_LENGTH_US = (converter.CYCLES + 1) * accumulator.PERIOD / 1000
SETTLE_LENGTH_US = settle.values()["stop"] / 1000

LOW_V = report.CENTRE - report.SPAN / 2
HIGH_V = report.CENTRE + report.SPAN / 2
TIME_LINE = re.compile(r"^Transient analysis time = (.*)$")


@dataclass(frozen=True)
class Row:
    """One input of one corner, the loop model's code against the model's"""

    corner: str
    volts: float
    loop: int
    model: int

    @property
    def difference(self):
        return self.model - self.loop

    @property
    def within(self):
        return abs(self.difference) <= TOLERANCE


@dataclass(frozen=True)
class Timing:
    """Transient times in seconds of the model's conversion and of the transistor-level settle run"""

    corner: str
    model_s: float
    settle_s: float

    @property
    def model_s_us(self):
        return self.model_s / MODEL_LENGTH_US

    @property
    def settle_s_us(self):
        return self.settle_s / SETTLE_LENGTH_US


def plan(path=DECKS):
    """Corners of the study's list of decks, in its order, and the count of inputs that each deck converts"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no list of decks at {path}")
    corners, counts = [], set()
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] != DECK or not fields[2].isdigit():
            raise ValueError(f"{path}: garbled line '{line}'")
        corners.append(fields[1])
        counts.add(int(fields[2]))

    # Each input prints its level and its code
    if not corners or len(counts) != 1 or min(counts) == 0 or min(counts) % 2:
        raise ValueError(f"{path}: each deck must print the same even count of figures")
    return tuple(corners), min(counts) // 2


def figure_names(count):
    return [name for index in range(1, count + 1) for name in (f"input_{index}_v", f"code_{index}")]


def study_log(folder, corner):
    return pathlib.Path(folder) / f"{DECK}.{corner}.out"


def read_codes(log, count):
    """Each input in V and its code from a study log, refusing a code that is not a whole count of cycles"""
    found = measured.read_figures(log, figure_names(count))
    pairs = []
    for index in range(1, count + 1):
        volts, code = found[f"input_{index}_v"], found[f"code_{index}"]
        if not LOW_V < volts < HIGH_V:
            raise ValueError(f"{log}: input_{index}_v = {volts} V lies outside the DAC levels")
        if code != int(code) or not 0 <= code <= converter.CYCLES:
            raise ValueError(f"{log}: code_{index} = {code} is not a count of cycles from 0 to {converter.CYCLES}")
        pairs.append((volts, int(code)))
    return pairs


def transient_time(log):
    """The one transient time in seconds that a log printed"""
    log = pathlib.Path(log)
    if not log.is_file():
        raise ValueError(f"no bench log at {log}")
    times = [match.group(1).strip() for line in log.read_text().splitlines() if (match := TIME_LINE.match(line))]
    if len(times) != 1:
        raise ValueError(f"{log}: {len(times)} transient times, not one")
    try:
        seconds = float(times[0])
    except ValueError:
        raise ValueError(f"{log}: transient time '{times[0]}' is not a number") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"{log}: transient time '{times[0]}' is not a positive number")
    return seconds


def compare(signoff, study, corners, count):
    """Rows and timings of every corner that both folders hold, and the reasons of every corner that they do not"""
    model_compare.check_folders(signoff, study)
    rows, timings, errors = [], [], []
    for corner in corners:
        try:
            pairs = read_codes(study_log(study, corner), count)
            model_s = transient_time(study_log(study, corner))
            first = converter.Accumulator.from_figures(converter.read_corner(signoff, corner))
            settle_s = transient_time(converter.settle_log(signoff, corner))
        except ValueError as err:
            errors.append(f"{corner}: {err}")
            continue

        # Convert the model's own inputs with the loop model
        volts = [level for level, _ in pairs]
        loop = first_order.codes(first, first_order.spans(volts))
        rows += [Row(corner, level, int(code), model) for (level, model), code in zip(pairs, loop)]
        timings.append(Timing(corner, model_s, settle_s))
    return rows, timings, errors


def worst(rows):
    """The row of the largest difference in either direction, the first on a tie"""
    if not rows:
        raise ValueError("no code to compare")
    return max(rows, key=lambda row: abs(row.difference))


def misses(rows):
    return [row for row in rows if not row.within]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 2:
        print("usage: python -m hoist.model_conversion [SIGNOFF_FOLDER [STUDY_FOLDER]]")
        return 2
    signoff = arguments[0] if arguments else SIGNOFF
    study = arguments[1] if len(arguments) > 1 else STUDY
    print(f"model conversion: loop model from the settle and ac benches of {signoff}, model from {study}")

    # Read both sides
    try:
        corners, count = plan()
        print(f"model conversion: corners {', '.join(corners)}, {count} inputs, N = {converter.CYCLES}, "
              f"codes within {TOLERANCE}")
        rows, timings, errors = compare(signoff, study, corners, count)
    except ValueError as err:
        print(f"model conversion: {err}")
        return 1

    # Table of every input and corner
    print(f"{'corner':9s}{'input V':>10s}{'loop code':>11s}{'model code':>12s}{'difference':>12s}  verdict")
    for row in rows:
        verdict = "within" if row.within else "miss"
        print(f"{row.corner:9s}{row.volts:10.4f}{row.loop:11d}{row.model:12d}{row.difference:+12d}  {verdict}")

    # Transient times of the model's conversion and of the settle run
    print(f"model conversion: the model's transient runs {MODEL_LENGTH_US:g} us with every input's loop in it, "
          f"the settle run's {SETTLE_LENGTH_US:g} us")
    print(f"{'corner':9s}{'model s':>10s}{'model s/us':>12s}{'settle s':>10s}{'settle s/us':>13s}")
    for timing in timings:
        print(f"{timing.corner:9s}{timing.model_s:10.3f}{timing.model_s_us:12.5f}{timing.settle_s:10.3f}"
              f"{timing.settle_s_us:13.3f}")

    # Worst difference and verdict
    if rows:
        row = worst(rows)
        print(f"worst: {row.volts:.4f} V at {row.corner}, model {row.model} against loop {row.loop}, "
              f"{row.difference:+d}")
    for error in errors:
        print(f"model conversion: unread: {error}")
    missed = misses(rows)
    if missed:
        print("model conversion: past the tolerance: "
              f"{', '.join(f'{row.volts:.4f} V at {row.corner}' for row in missed)}")
    if errors or missed:
        print(f"model conversion: {len(missed)} misses and {len(errors)} corners unread: fail")
        return 1
    print(f"model conversion: every code at every corner is within {TOLERANCE} of the loop model: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
