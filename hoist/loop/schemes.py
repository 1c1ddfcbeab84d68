"""Ramp converter schemes"""

import math
from dataclasses import dataclass

import numpy as np


def coefficient(name, value):
    """Return value as a finite float, or raise ValueError naming the coefficient"""
    if value is None:
        raise ValueError(f"coefficient {name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"coefficient {name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"coefficient {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"coefficient {name} is not finite: {value!r}")
    return number


@dataclass(frozen=True)
class Scheme:
    """A cascade of accumulators, the flashes that watch them and one DAC at the input.

    Accumulator 1 integrates the input less the DAC level of the same cycle. Every later
    accumulator i adds gains[i] times the new value of accumulator i - 1 and subtracts
    injections[i] times the DAC level. The DAC level is the sum over the flashes of each
    flash's taps applied to its present and earlier codes, clipped to the DAC span when
    dac_span is set. All levels are in units of the DAC span.
    """

    name: str
    figure: str
    order: int
    gains: tuple
    injections: tuple
    watched: tuple
    taps: tuple
    bits: int = 3
    dac_span: float | None = None
    counterpart: str | None = None

    def __post_init__(self):
        if self.order < 1:
            raise ValueError(f"{self.name}: a scheme needs at least one accumulator")
        if len(self.gains) != self.order or len(self.injections) != self.order:
            raise ValueError(f"{self.name}: one gain and one injection per accumulator")
        if not self.watched or len(self.watched) != len(self.taps):
            raise ValueError(f"{self.name}: one tap list per flash")
        for index in self.watched:
            if not 0 <= index < self.order:
                raise ValueError(f"{self.name}: a flash watches accumulator {index + 1}, "
                                 f"which does not exist")
        if self.bits < 1:
            raise ValueError(f"{self.name}: a flash needs at least one bit")


def quantize(values, bits):
    """Read a bits-bit flash whose levels span -1/2 to +1/2; a tie reads the upper level"""
    top = 2 ** bits - 1

    # Scale by the integer top, not divide by the step, so that ties stay exact
    codes = np.clip(np.floor((np.asarray(values, float) + 0.5) * top + 0.5), 0, top)
    return codes / top - 0.5


@dataclass
class Run:
    """Largest swings over a run from reset, and the cycle where each input first left the range"""

    inputs: np.ndarray
    peaks: np.ndarray
    dac_peak: np.ndarray
    exit_cycle: np.ndarray
    final: np.ndarray

    @property
    def bounded(self):
        return self.exit_cycle < 0


def dac_level(scheme, state, history):
    """Read the flashes into their code histories and form the DAC level of the cycle"""
    level = np.zeros(state.shape[1])
    for flash, (index, taps) in enumerate(zip(scheme.watched, scheme.taps)):
        codes = history[flash]
        codes[1:] = codes[:-1].copy()
        codes[0] = quantize(state[index], scheme.bits)
        level += np.tensordot(np.asarray(taps, float), codes, axes=1)
    if scheme.dac_span is not None:
        level = np.clip(level, -scheme.dac_span / 2, scheme.dac_span / 2)
    return level


def code_history(scheme, size):
    """Empty code history of every flash for a count of inputs"""
    return [np.zeros((len(taps), size)) for taps in scheme.taps]


def simulate(scheme, inputs, cycles, limit=1.0):
    """Run every input from reset for a count of cycles, all inputs at once"""
    if cycles < 1:
        raise ValueError("a run needs at least one cycle")
    inputs = np.atleast_1d(np.asarray(inputs, float))
    state = np.zeros((scheme.order, inputs.size))
    peaks = np.zeros_like(state)
    dac_peak = np.zeros(inputs.size)
    exit_cycle = np.full(inputs.size, -1)
    history = code_history(scheme, inputs.size)

    for cycle in range(1, cycles + 1):
        # Read the flashes and form the DAC level
        level = dac_level(scheme, state, history)
        dac_peak = np.maximum(dac_peak, np.abs(level))

        # Update the accumulators in cascade order
        new = np.empty_like(state)
        new[0] = state[0] + inputs - level
        for index in range(1, scheme.order):
            new[index] = (state[index] + scheme.gains[index] * new[index - 1]
                          - scheme.injections[index] * level)
        state = new
        swing = np.abs(state)
        peaks = np.maximum(peaks, swing)

        # Note the first cycle that leaves the range
        left = (exit_cycle < 0) & ~np.all(swing <= limit, axis=0)
        exit_cycle[left] = cycle

    return Run(inputs, peaks, dac_peak, exit_cycle, state)


def first_order():
    return Scheme("first_order", "Fig. 1",
                  order=1, gains=(1.0,), injections=(0.0,), watched=(0,), taps=((1.0,),),
                  bits=1)


def incremental_second(bits=3):
    return Scheme("incremental_2", "Fig. 2, k1 = k2 = 1",
                  order=2, gains=(1.0, 1.0), injections=(0.0, 1.0), watched=(1,),
                  taps=((1.0,),), bits=bits)


def injection(k1=0.5, k2=0.75, bits=3):
    k1, k2 = coefficient("k1", k1), coefficient("k2", k2)
    return Scheme("injection", "Fig. 2",
                  order=2, gains=(1.0, k1), injections=(0.0, k2), watched=(1,),
                  taps=((1.0,),), bits=bits, counterpart="incremental_2")


def fir_second(c1=2.0, c2=-1.0, bits=3):
    c1, c2 = coefficient("c1", c1), coefficient("c2", c2)
    return Scheme("fir_2", "Fig. 3",
                  order=2, gains=(1.0, 1.0), injections=(0.0, 0.0), watched=(1,),
                  taps=((c1, c2),), bits=bits, counterpart="incremental_2")


def two_flash(k1=0.8, k2=1.0, bits=3):
    k1, k2 = coefficient("k1", k1), coefficient("k2", k2)
    return Scheme("two_flash", "Fig. 4",
                  order=2, gains=(1.0, 1.0), injections=(0.0, 0.0), watched=(0, 1),
                  taps=((k1,), (k2,)), bits=bits, dac_span=1.0, counterpart="incremental_2")


def incremental_third(bits=3):
    return Scheme("incremental_3", "Fig. 8, top",
                  order=3, gains=(1.0, 1.0, 1.0), injections=(0.0, 1.0, 1.0), watched=(2,),
                  taps=((1.0,),), bits=bits)


def fir_third(c1=3.0, c2=-3.0, c3=1.0, bits=3):
    c1, c2, c3 = coefficient("c1", c1), coefficient("c2", c2), coefficient("c3", c3)
    return Scheme("fir_3", "Fig. 6",
                  order=3, gains=(1.0, 1.0, 1.0), injections=(0.0, 0.0, 0.0), watched=(2,),
                  taps=((c1, c2, c3),), bits=bits, counterpart="incremental_3")


def three_flash(k=1.0, bits=3):
    k = coefficient("k", k)
    return Scheme("three_flash", "Fig. 7",
                  order=3, gains=(1.0, 1.0, 1.0), injections=(0.0, 0.0, 0.0), watched=(0, 1, 2),
                  taps=((k,), (k,), (k,)), bits=bits, counterpart="incremental_3")


BUILDERS = {
    "first_order": first_order,
    "incremental_2": incremental_second,
    "injection": injection,
    "fir_2": fir_second,
    "two_flash": two_flash,
    "incremental_3": incremental_third,
    "fir_3": fir_third,
    "three_flash": three_flash,
}


def schemes(overrides=None):
    """Every scheme of the report, with coefficients replaced from overrides[name]"""
    overrides = overrides or {}
    unknown = set(overrides) - set(BUILDERS)
    if unknown:
        raise ValueError(f"no scheme named {', '.join(sorted(unknown))}")
    built = []
    for name, builder in BUILDERS.items():
        try:
            built.append(builder(**overrides.get(name, {})))
        except TypeError as err:
            raise ValueError(f"{name}: {err}") from None
    return built
