"""Converter offset and nonlinearity from the measured accumulator"""

import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from hoist import settle
from hoist.blocks import accumulator
from hoist.loop import measured, report, schemes, sweep

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DROOP_FIGURES = ("droop_low_uv_us", "droop_mid_uv_us", "droop_high_uv_us")
SETTLE_FIGURES = (*DROOP_FIGURES, "inject_uv", "reset_shift_uv")
AC_FIGURES = ("gain_db",)
DROOP_LEVELS = tuple(settle.DROOP_LEVELS[name] for name in ("low", "mid", "high"))
CYCLES = 128
GRID = 257
BITS = 14
LIMIT = 0.5
RUN = "build/signoff/accumulator"


def output_units(microvolts):
    """A shift of the first accumulator's output in uV as a shift of its state in DAC spans"""
    return microvolts * 1e-6 / (accumulator.gain() * report.SPAN)


def output_volts(state):
    """The first accumulator's output in volts for its state in DAC spans"""
    return report.CENTRE + accumulator.gain() * report.SPAN * state


@dataclass(frozen=True)
class Accumulator:
    """A leaky first accumulator, its figures in uV at its output

    Each cycle its state moves by the input less the DAC level, by the droop of one period at
    its present output level, by the loss of finite gain and by the charge injected in the cycle.
    """

    droop_uv_us: tuple = (0.0, 0.0, 0.0)
    injection_uv: float = 0.0
    reset_uv: float = 0.0
    gain_db: float = math.inf

    @property
    def loss(self):
        """Share of the state lost each cycle to the OTA's finite gain

        Charge conservation at the virtual ground with a gain A gives the integrator's pole at
        (1 + 1/A) / (1 + (1 + a1) / A), so a cycle loses a1 / (A + 1 + a1) of the state.
        """
        gain = 10 ** (self.gain_db / 20)
        a1 = accumulator.gain()
        return 0.0 if math.isinf(gain) else a1 / (gain + 1 + a1)

    @property
    def start(self):
        return output_units(self.reset_uv)

    def droop(self, state):
        """Droop of one period at the output level of each state, flat beyond the end levels"""
        period_us = accumulator.PERIOD / 1000
        return output_units(np.interp(output_volts(state), DROOP_LEVELS, self.droop_uv_us) * period_us)

    def update(self, state, difference):
        """The state one cycle on, for the input less the DAC level of the cycle"""
        return (state + difference + self.droop(state) - self.loss * state
                + output_units(self.injection_uv))

    @classmethod
    def from_figures(cls, figures):
        """The accumulator of one corner from the figures of its settle and ac benches

        The bench reads inject_uv as the whole shift of a cycle with vin = vdac that starts
        from the reset shift, so that shift already holds that cycle's droop and loss. Take them
        out of the injection so that the model's own quiet cycle moves by inject_uv.
        """
        plain = cls(tuple(figures[name] for name in DROOP_FIGURES), 0.0, figures["reset_shift_uv"],
                    figures["gain_db"])
        quiet = plain.update(np.array(plain.start), 0.0) - plain.start
        injection = figures["inject_uv"] - float(quiet) / output_units(1.0)
        return cls(plain.droop_uv_us, injection, plain.reset_uv, plain.gain_db)


IDEAL = Accumulator()


def check_decodable(scheme):
    if scheme.order != 2 or tuple(scheme.gains) != (1.0, 1.0) or tuple(scheme.injections) != (0.0, 0.0):
        raise ValueError(f"{scheme.name}: the decoder takes two plain accumulators in cascade")
    if scheme.order - 1 not in scheme.watched:
        raise ValueError(f"{scheme.name}: no flash reads the residue on the last accumulator")


def convert(first, inputs, cycles=CYCLES, scheme=None):
    """Decoded results of a conversion of every input from reset, in DAC spans from mid-scale

    With both accumulators plain, v2[N] = N v1[0] + W x - sum of (N - n) d[n] over the cycles
    n = 0 to N - 1, where W = N (N + 1) / 2. The decoder adds the second flash's reading of the
    residue v2[N] to the weighted sum of the DAC levels and divides by W.
    """
    scheme = scheme or schemes.two_flash()
    check_decodable(scheme)
    if cycles < 1:
        raise ValueError("a conversion needs at least one cycle")
    inputs = np.atleast_1d(np.asarray(inputs, float))
    state = np.zeros((2, inputs.size))
    state[0] = first.start
    history = schemes.code_history(scheme, inputs.size)
    weighted = np.zeros(inputs.size)

    for cycle in range(cycles):
        # Weigh each DAC level by the cycles left
        level = schemes.dac_level(scheme, state, history)
        weighted += (cycles - cycle) * level
        first_state = first.update(state[0], inputs - level)
        state = np.array([first_state, state[1] + first_state])

    residue = schemes.quantize(state[1], scheme.bits)
    return (weighted + residue) / (cycles * (cycles + 1) / 2)


def quantization_bound(cycles=CYCLES, bits=3):
    """Largest decoding error of the ideal loop in DAC spans while the residue lies within the flash"""
    return 0.5 / (2 ** bits - 1) / (cycles * (cycles + 1) / 2)


def lsb(bits=BITS):
    return 2.0 ** -bits


@dataclass(frozen=True)
class Linearity:
    """Offset and INL in LSB, the input of the largest INL in DAC spans, and the line's gain error"""

    offset: float
    inl: float
    worst_input: float
    gain_error: float


def linearity(inputs, results, bits=BITS):
    """Fit a least-squares line to the errors; the offset is the line at mid-scale

    The INL is the largest distance of an error from that line.
    """
    inputs = np.asarray(inputs, float)
    errors = (np.asarray(results, float) - inputs) / lsb(bits)
    if inputs.size < 3 or errors.shape != inputs.shape:
        raise ValueError("the line needs at least three inputs, each with one result")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a conversion result is not finite")
    slope, intercept = np.polyfit(inputs, errors, 1)
    distance = np.abs(errors - (slope * inputs + intercept))
    index = int(np.argmax(distance))
    return Linearity(float(intercept), float(distance[index]), float(inputs[index]), float(slope * lsb(bits)))


def grid(span, points=GRID):
    """Evenly spaced inputs across a range, both ends included"""
    if points < 3:
        raise ValueError("the input grid needs at least three inputs")
    return np.linspace(span.low, span.high, points)


def study(first, span, points=GRID, cycles=CYCLES):
    inputs = grid(span, points)
    return linearity(inputs, convert(first, inputs, cycles))


def settle_log(folder, corner):
    """The settle bench's log of a corner in a sign-off or signoff sim folder, or in a settle study's folder"""
    folder = pathlib.Path(folder)
    if (folder / "spec").is_dir():
        return folder / "spec" / "settle" / corner / "run.log"
    return folder / f"settle.{corner}.out"


def read_corner(run, corner, settled=None):
    """The settle and ac figures of one corner as the sign-off run left them

    With settled, the settle figures come from that folder instead, a signoff sim run or a settle study.
    """
    spec = pathlib.Path(run) / "spec"
    log = settle_log(run if settled is None else settled, corner)
    figures = measured.read_figures(log, SETTLE_FIGURES)
    figures.update(measured.read_figures(spec / "ac" / corner / "run.log", AC_FIGURES))
    return figures


def worst(results):
    """The corner of the greatest INL, the first on a tie"""
    if not results:
        raise ValueError("no corner to compare")
    return max(results, key=lambda corner: results[corner].inl)


def misses(results, limit=LIMIT):
    return [corner for corner, found in results.items() if found.inl > limit]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    run = arguments[0] if arguments else RUN
    settled = arguments[1] if len(arguments) > 1 else None
    source = f"the settle figures in {settled} and the ac bench of {run}" if settled else f"the settle and ac benches of {run}"
    print(f"converter: first accumulator from {source}")
    try:
        figures = {corner: read_corner(run, corner, settled) for corner in CORNERS}
    except ValueError as err:
        print(f"converter: {err}")
        return 1

    # Find the range of the ideal loop and its grid
    scheme = schemes.two_flash()
    span = sweep.input_range(scheme)
    low, high = span.volts(report.CENTRE, report.SPAN)
    step_uv = report.SPAN * lsb() * 1e6
    print(f"converter: {scheme.name}, N = {CYCLES}, {GRID} inputs from {low:.3f} V to {high:.3f} V, "
          f"1 LSB = {step_uv:.2f} uV at {BITS} bits")
    print("converter: offset is the least-squares line of the errors at mid-scale, "
          "INL the largest distance from that line")

    # Convert the grid with every corner's accumulator and with the ideal one
    results = {}
    try:
        for corner in CORNERS:
            print(f"converter: {corner}: converting")
            results[corner] = study(Accumulator.from_figures(figures[corner]), span)
        ideal = study(IDEAL, span)
    except ValueError as err:
        print(f"converter: {err}")
        return 1

    print(f"{'corner':9s}{'droop low/mid/high uV/us':>27s}{'inject uV':>11s}{'reset uV':>10s}"
          f"{'gain dB':>9s}{'offset LSB':>12s}{'INL LSB':>9s}{'at V':>8s}  verdict")
    for corner in CORNERS:
        found, values = results[corner], figures[corner]
        droops = "/".join(f"{values[name]:.1f}" for name in DROOP_FIGURES)
        verdict = "miss" if corner in misses(results) else "within"
        print(f"{corner:9s}{droops:>27s}{values['inject_uv']:11.1f}{values['reset_shift_uv']:10.1f}"
              f"{values['gain_db']:9.2f}{found.offset:12.3f}{found.inl:9.3f}"
              f"{report.CENTRE + report.SPAN * found.worst_input:8.3f}  {verdict}")
    print(f"{'ideal':9s}{'':>57s}{ideal.offset:12.3f}{ideal.inl:9.3f}"
          f"{report.CENTRE + report.SPAN * ideal.worst_input:8.3f}")

    name = worst(results)
    print(f"worst INL: {name}, {results[name].inl:.3f} LSB")
    missed = misses(results)
    if missed:
        print(f"INL past {LIMIT} LSB at {', '.join(missed)}: miss")
    else:
        print(f"every corner's INL is within {LIMIT} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
