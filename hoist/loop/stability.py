"""Time-invariant loop stability"""

import numpy as np
from numpy.polynomial import polynomial

from hoist.loop.schemes import coefficient

CIRCLE_TOLERANCE = 1e-9


def d2(c1, c2):
    """Coefficients of D2(z) in ascending powers of 1/z"""
    c1, c2 = coefficient("c1", c1), coefficient("c2", c2)
    return np.array([1.0, c1 - 2.0, c2 + 1.0])


def d3(c1, c2, c3):
    """Coefficients of D3(z) in ascending powers of 1/z"""
    c1, c2, c3 = coefficient("c1", c1), coefficient("c2", c2), coefficient("c3", c3)
    return np.array([1.0, c1 - 3.0, c2 + 3.0, c3 - 1.0])


def denominator(scheme):
    """Denominator of the loop with each flash replaced by a unit gain, in powers of 1/z

    The new value of accumulator i, with z the one-cycle advance, is
    (A_i X - B_i D) / (1 - 1/z)^i, with B_1 = 1/z and
    B_i = gain_i B_(i-1) + injection_i (1/z) (1 - 1/z)^(i-1).
    """
    delay = np.array([0.0, 1.0])
    integrator = np.array([1.0, -1.0])
    feedback = [delay]
    for index in range(1, scheme.order):
        term = polynomial.polymul(delay, polynomial.polypow(integrator, index))
        feedback.append(polynomial.polyadd(scheme.gains[index] * feedback[-1],
                                           scheme.injections[index] * term))

    # Each flash reads the accumulator before the update, one cycle behind the level
    total = polynomial.polypow(integrator, scheme.order)
    for index, taps in zip(scheme.watched, scheme.taps):
        filtered = polynomial.polymul(np.asarray(taps, float), feedback[index])
        rest = polynomial.polypow(integrator, scheme.order - 1 - index)
        total = polynomial.polyadd(total, polynomial.polymul(filtered, rest))
    # Keep one coefficient per accumulator so that the order shows in the length
    size = scheme.order + 1
    if np.any(total[size:] != 0.0):
        raise ValueError(f"{scheme.name}: denominator above the order of the loop")
    return np.pad(total, (0, max(0, size - total.size)))[:size]


def roots(coefficients):
    """Roots in z of 1 + a1/z + ... + an/z^n"""
    coefficients = np.asarray(coefficients, float)
    if coefficients.size == 0 or coefficients[0] != 1.0:
        raise ValueError("a denominator starts with 1")
    return np.roots(coefficients)


def stable_by_roots(coefficients, tolerance=CIRCLE_TOLERANCE):
    """Stable when every root lies more than the tolerance inside the unit circle"""
    found = roots(coefficients)
    return bool(found.size == 0 or np.max(np.abs(found)) < 1.0 - tolerance)


def jury_second_order(c1, c2):
    """Jury conditions for D2: |c2 + 1| < 1, c1 + c2 > 0 and c1 < 4 + c2"""
    c1, c2 = coefficient("c1", c1), coefficient("c2", c2)
    return abs(c2 + 1.0) < 1.0 and c1 + c2 > 0.0 and c1 < 4.0 + c2


def as_d2(coefficients):
    """Read a second-order denominator as the taps c1 and c2 of D2"""
    coefficients = np.asarray(coefficients, float)
    if coefficients.size != 3 or coefficients[0] != 1.0:
        raise ValueError("not a second-order denominator")
    return coefficients[1] + 2.0, coefficients[2] - 1.0


def stable(coefficients):
    """Decide a second-order denominator by the Jury conditions, any other by its roots.

    A second-order set that passes the Jury conditions with a root within the tolerance
    of the circle still counts as on it.
    """
    coefficients = np.asarray(coefficients, float)
    if coefficients.size == 3 and not jury_second_order(*as_d2(coefficients)):
        return False
    return stable_by_roots(coefficients)
