"""Input range and swing sweeps"""

from dataclasses import dataclass

import numpy as np

from hoist.loop.schemes import simulate

CYCLES = 1024
GRID = 4096
RANGE = 1.0
RUNAWAY = 8.0
REFINE_POINTS = 64
REFINE_ROUNDS = 4


@dataclass
class InputRange:
    """DC inputs in DAC spans from mid-scale"""

    low: float
    high: float

    @property
    def width(self):
        return self.high - self.low

    def volts(self, centre, span):
        return centre + span * self.low, centre + span * self.high


def largest(values, inputs):
    """Return the greatest value and the input where it occurs, the first on a tie"""
    values = np.asarray(values, float)
    inputs = np.asarray(inputs, float)
    if values.size == 0 or values.shape != inputs.shape:
        raise ValueError("a swing needs one value per input")
    if np.isnan(values).any():
        raise ValueError("a swing value is not a number")
    index = int(np.argmax(values))
    return float(values[index]), float(inputs[index])


def grid(points=GRID):
    """Inputs across the whole DAC span, mid-scale included"""
    if points < 2 or points % 2:
        raise ValueError("the input grid needs an even count of steps")
    return np.linspace(-0.5, 0.5, points + 1)


def _edge(scheme, inside, outside, cycles, limit):
    """Narrow the bracket between a bounded input and one that leaves the range"""
    for _ in range(REFINE_ROUNDS):
        points = np.linspace(inside, outside, REFINE_POINTS + 1)
        bounded = simulate(scheme, points, cycles, limit).bounded
        first_bad = REFINE_POINTS if bounded.all() else int(np.argmin(bounded))
        if first_bad == 0:
            raise RuntimeError(f"{scheme.name}: input {inside:.9f} was bounded, then was not")
        inside, outside = points[first_bad - 1], points[first_bad]
    return float(inside)


def input_range(scheme, cycles=CYCLES, limit=RANGE, points=GRID):
    """The interval around mid-scale over which every accumulator stays in range from reset"""
    inputs = grid(points)
    bounded = simulate(scheme, inputs, cycles, limit).bounded
    centre = points // 2
    if not bounded[centre]:
        raise RuntimeError(f"{scheme.name}: an accumulator leaves its range at mid-scale")

    # Walk out from mid-scale to the first grid point out of range on each side
    high = centre
    while high < points and bounded[high + 1]:
        high += 1
    low = centre
    while low > 0 and bounded[low - 1]:
        low -= 1

    # Refine each end that the loop sets between its last bounded point and the next one out
    top = _edge(scheme, inputs[high], inputs[high + 1], cycles, limit) if high < points else 0.5
    bottom = _edge(scheme, inputs[low], inputs[low - 1], cycles, limit) if low > 0 else -0.5
    return InputRange(float(bottom), float(top))


def common(ranges):
    """The widest range that every scheme converts"""
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no ranges to intersect")
    low = max(r.low for r in ranges)
    high = min(r.high for r in ranges)
    if low > 0.0 or high < 0.0:
        raise ValueError("the ranges share no input")
    return InputRange(low, high)


@dataclass
class Swing:
    peaks: list
    inputs: list
    dac_peak: float


def swings(scheme, span, cycles=CYCLES, grid_points=GRID):
    """Largest swing of every accumulator over the grid inside the range and its two ends"""
    points = grid(grid_points)
    inputs = np.concatenate(([span.low], points[(points > span.low) & (points < span.high)],
                             [span.high]))
    run = simulate(scheme, inputs, cycles)
    picks = [largest(run.peaks[index], inputs) for index in range(scheme.order)]
    dac_peak, _ = largest(run.dac_peak, inputs)
    return Swing([p for p, _ in picks], [x for _, x in picks], dac_peak)
