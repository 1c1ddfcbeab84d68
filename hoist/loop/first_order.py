"""First-order conversion codes"""

import numpy as np

from hoist.loop import converter, report, schemes


def spans(volts):
    """Inputs in volts as DAC spans from mid-scale"""
    return (np.asarray(volts, float) - report.CENTRE) / report.SPAN


def codes(first, inputs, cycles=converter.CYCLES):
    """Count of cycles on the upper DAC level in a first-order conversion of every input from reset

    The inputs are in DAC spans from mid-scale, and first is the leaky first accumulator.
    """
    if cycles < 1:
        raise ValueError("a conversion needs at least one cycle")
    scheme = schemes.first_order()
    inputs = np.atleast_1d(np.asarray(inputs, float))
    state = np.full((scheme.order, inputs.size), first.start)
    history = schemes.code_history(scheme, inputs.size)
    upper = np.zeros(inputs.size, dtype=int)

    for _ in range(cycles):
        # Take the DAC level from the state before the update
        level = schemes.dac_level(scheme, state, history)
        upper += level > 0
        state = np.array([first.update(state[0], inputs - level)])

    return upper
