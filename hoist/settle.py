"""Settle bench schedule"""

from dataclasses import dataclass

from hoist.blocks import accumulator

EDGE = 1
COMMON = 0.9
FULL_SCALE = 1.2

# A held integration phase and the line fitted to its end, in ns, and the band in V
HOLD = 1000
FIT = 400
BAND = 60e-6

# Open rst after phi2d falls and before the next phi1 rises
RESET_OPEN = 990

# Move vdac once phi2d is low and vin once the bottom plate is on vdac
VDAC_MOVE = 10
VIN_MOVE = 510

# Read a held level just before phi1 falls
HELD_READ = 479

# Transient tolerances and steps
TOLERANCES = {"reltol": 1e-4, "vntol": 1e-6, "abstol": 1e-12, "chgtol": 1e-15, "gmin": 1e-15, "method": "trap",
              "time_step": "1n", "max_step": "1n"}

# Maximum steps in ns that the step study runs beside the bench's own
STUDY_STEPS = (0.5, 1.5, 2)

# Output levels whose held phases give the droop, in V
DROOP_LEVELS = {"low": 0.3, "mid": 0.9, "high": 1.5}

# Reads of the bias line after the first -1.2 V step, in ns from the rise of phi2, once the output has settled
# and the line still recovers from the charge that the step coupled into it
LINE_READS = (300, 400)


@dataclass(frozen=True)
class Cycle:
    """One clock period with its input and DAC level"""
    vin: float
    vdac: float
    held: bool = False
    reset: bool = False


# Reset, two cycles with vin = vdac, the full-scale steps and two mid-scale steps
SEQUENCE = (
    Cycle(COMMON, COMMON, reset=True),
    Cycle(COMMON, COMMON),
    Cycle(COMMON, COMMON),
    Cycle(0.3, 1.5, held=True),
    Cycle(1.5, 0.3, held=True),
    Cycle(1.5, 0.3, held=True),
    Cycle(0.3, 1.5, held=True),
    Cycle(0.3, 1.5, held=True),
    Cycle(1.0, 0.9, held=True),
    Cycle(0.9, 1.0, held=True),
)


@dataclass(frozen=True)
class Step:
    """A held integration phase, its window in ns and its ideal levels in V"""
    start: int
    stop: int
    fit: int
    difference: float
    begin: float
    end: float


def extension():
    """How much longer a held phi2 is than a normal one"""
    low, high = accumulator.PHASES["phi2"]
    return HOLD - (high - low)


def starts(sequence):
    """Start of every cycle and the time the last one ends"""
    found = []
    time = 0
    for cycle in sequence:
        found.append(time)
        time += accumulator.PERIOD + (extension() if cycle.held else 0)
    return found, time


def pulses(sequence):
    """High intervals of every phase, each as (rise, fall) in ns"""
    found = {name: [] for name in (*accumulator.PHASES, "rst")}
    begins, _ = starts(sequence)
    for cycle, begin in zip(sequence, begins):
        for name, (rise, fall) in accumulator.PHASES.items():
            longer = extension() if cycle.held and name.startswith("phi2") else 0
            found[name].append((begin + rise, begin + fall + longer))
        if cycle.reset:
            found["rst"].append((begin, begin + RESET_OPEN))
    return found


def wave(points):
    """A PWL argument list from (time in ns, level) points"""
    return " ".join(f"{time}n {level}" for time, level in points)


def phase_wave(intervals, high="{vdd}", low="0"):
    """PWL points of a phase with 1 ns edges, starting low unless it rises at 0"""
    points = []
    for rise, fall in intervals:
        if rise == 0:
            points.append((0, high))
        else:
            points += [(rise, low), (rise + EDGE, high)]
        points += [(fall, high), (fall + EDGE, low)]
    if not points or points[0][0] != 0:
        points.insert(0, (0, low))
    return points


def level_wave(sequence, name, move):
    """PWL points of vin or vdac, each level set one move time into the cycle before it is used"""
    begins, _ = starts(sequence)
    levels = [getattr(cycle, name) for cycle in sequence]
    points = [(0, levels[0])]
    for index in range(1, len(sequence)):
        if levels[index] == levels[index - 1]:
            continue
        change = begins[index - 1] + move if name == "vin" else begins[index] + move
        points += [(change, levels[index - 1]), (change + EDGE, levels[index])]
    return points


def steps(sequence):
    """Every held phase, with the output level it starts from and ends at"""
    begins, _ = starts(sequence)
    rise = accumulator.PHASES["phi2"][0]
    level = COMMON
    found = []
    for cycle, begin in zip(sequence, begins):
        difference = round(cycle.vin - cycle.vdac, 6)
        end = round(level + accumulator.gain() * difference, 6)
        if cycle.held:
            start = begin + rise
            found.append(Step(start, start + HOLD, start + HOLD - FIT, difference, level, end))
        level = end
    return found


def gain_pair(found):
    """The first +1.2 V and -1.2 V steps that start from vcm, whose difference gives a1"""
    def first(sign):
        return next(index for index, step in enumerate(found)
                    if step.difference == sign * FULL_SCALE and step.begin == COMMON)
    return first(+1), first(-1)


def droop_steps(found):
    """Held phases that end at each droop level"""
    groups = {name: [index for index, step in enumerate(found) if step.end == level]
              for name, level in DROOP_LEVELS.items()}
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise ValueError(f"no held phase ends at the {', '.join(empty)} droop level")
    return groups


def line_window(found):
    """The step after which the bias line is read, with its window and read times in ns"""
    index = gain_pair(found)[1]
    step = found[index]
    early, late = (step.start + read for read in LINE_READS)
    if not step.start < early < late < step.fit:
        raise ValueError("the bias line's reads must fall after the step's start and before its fit")
    return {"index": index, "start": step.start, "stop": step.stop, "early": early, "late": late,
            "centre": (step.fit + step.stop) / 2}


def values(sequence=SEQUENCE):
    """Values for the settle bench template"""
    begins, _ = starts(sequence)
    if not sequence[0].reset or any(cycle.reset for cycle in sequence[1:]):
        raise ValueError("the sequence must open with its only reset cycle")

    # Keep the bottom plate on one level at both reads, since its coupling to the virtual ground
    # would otherwise add the change of vin to the injected charge
    quiet = [index for index, cycle in enumerate(sequence[:-1])
             if not cycle.held and not cycle.reset and cycle.vin == cycle.vdac
             and sequence[index + 1].vin == cycle.vin]
    if not quiet:
        raise ValueError("the sequence has no normal cycle with vin = vdac followed by the same vin")
    inject = quiet[0]
    found = steps(sequence)
    high = pulses(sequence)
    phases = {name: wave(phase_wave(intervals)) for name, intervals in high.items()}
    phases.update({f"{name}_b": wave(phase_wave(intervals, high="0", low="{vdd}"))
                   for name, intervals in high.items()})
    return {
        **TOLERANCES,
        "names": accumulator.PORTS[accumulator.PORTS.index("phi1"):],
        "hold": HOLD,
        "fit": FIT,
        "phases": phases,
        "vin": wave(level_wave(sequence, "vin", VIN_MOVE)),
        "vdac": wave(level_wave(sequence, "vdac", VDAC_MOVE)),
        "steps": found,
        "stop": found[-1].stop + 10,
        "band": BAND,
        "gain": accumulator.gain(),
        "full_scale": FULL_SCALE,
        "pair": gain_pair(found),
        "line": line_window(found),
        "droop": droop_steps(found),
        "supply": (begins[inject], begins[inject] + accumulator.PERIOD),
        "reset": (RESET_OPEN - 1, begins[1] + HELD_READ),
        "inject": (begins[inject] + HELD_READ, begins[inject + 1] + HELD_READ),
    }
