"""Loop model report"""

import sys

import numpy as np

from hoist.loop import resolution, schemes, stability, sweep

CENTRE = 0.9
SPAN = resolution.SPAN
OUTPUT_LOW, OUTPUT_HIGH = 0.3, 1.5
A1 = 0.5
FLASH_BITS = 3
CONVERSIONS = (32, 64, 128)
CAPACITORS = (0.5e-12, 1.0e-12)
TEMPERATURES = (27.0, 125.0)
TARGET = "two_flash"
MINIMUM_COMPARISON = 0.01

# Reductions of the last accumulator's swing against the same-order incremental loop
PAPER = {
    "injection": ("0.85", "15 % less"),
    "fir_2": ("1", "no benefit"),
    "two_flash": ("0.5", "almost half"),
    "fir_3": ("0.77", "about 23 % less"),
    "three_flash": ("< 0.5", "less than half"),
}


def parse_overrides(arguments):
    """Read SCHEME.COEFFICIENT=VALUE arguments into keyword values per scheme"""
    overrides = {}
    for argument in arguments:
        name, equals, value = argument.partition("=")
        scheme, dot, key = name.partition(".")
        if not equals or not dot or not scheme or not key:
            raise ValueError(f"cannot read {argument!r}, expected SCHEME.COEFFICIENT=VALUE")
        overrides.setdefault(scheme, {})[key] = schemes.coefficient(key, value)
    return overrides


def output_swing(peak, a1=A1, span=SPAN):
    """First accumulator's output range in volts around the common mode"""
    excursion = a1 * span * peak
    return CENTRE - excursion, CENTRE + excursion


def fits(peak, a1=A1):
    low, high = output_swing(peak, a1)
    return low >= OUTPUT_LOW and high <= OUTPUT_HIGH


def largest_a1(peak, span=SPAN):
    """Greatest a1 that keeps the given swing inside the output range"""
    if peak <= 0:
        raise ValueError("a swing must be positive")
    return min(CENTRE - OUTPUT_LOW, OUTPUT_HIGH - CENTRE) / (span * peak)


def table(title, header, rows):
    print()
    print(title)
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for line in [header, ["-" * w for w in widths], *rows]:
        print("  ".join(str(cell).ljust(w) for cell, w in zip(line, widths)).rstrip())


def resolution_tables():
    rows = [[n, f"{resolution.first_order_bits(n):.2f}",
             f"{resolution.second_order_bits(n, FLASH_BITS):.2f}",
             f"{resolution.third_order_bits(n, FLASH_BITS):.2f}"] for n in CONVERSIONS]
    table(f"Resolution in bits, equations (3), (5) and (6), bq = {FLASH_BITS}",
          ["N", "(3)", "(5)", "(6)"], rows)

    rows = []
    for capacitance in CAPACITORS:
        for n in CONVERSIONS:
            quantized = resolution.second_order_bits(n, FLASH_BITS)
            row = [f"{capacitance * 1e12:.1f} pF", n, f"{quantized:.2f}"]
            for celsius in TEMPERATURES:
                noise = resolution.input_noise_uv(n, capacitance, celsius)
                row += [f"{noise:.1f}", f"{resolution.combined_bits(quantized, noise):.2f}"]
            rows.append(row)
    table("Second order with the kT/C of Cs, input-referred rms over the 1.2 V span",
          ["Cs", "N", "(5)", "uV 27 C", "bits 27 C", "uV 125 C", "bits 125 C"], rows)
    per_cycle = resolution.ktc_uv(CAPACITORS[0], TEMPERATURES[0])
    print(f"kT/C a cycle on {CAPACITORS[0] * 1e12:.1f} pF at {TEMPERATURES[0]:.0f} C "
          f"= {per_cycle:.1f} uV, divided by {1 / resolution.noise_gain(64):.2f} at N = 64")


def stability_table(built):
    rows = []
    for scheme in built:
        coefficients = stability.denominator(scheme)
        found = stability.roots(coefficients)
        radius = float(np.max(np.abs(found))) if found.size else 0.0
        method = "Jury" if coefficients.size == 3 else "roots"
        rows.append([scheme.figure, scheme.name,
                     " ".join(f"{c:+.4g}" for c in coefficients),
                     " ".join(f"{z:.4g}" for z in np.sort_complex(found)),
                     f"{radius:.4f}", method,
                     "stable" if stability.stable(coefficients) else "unstable"])
    table("Denominator of each loop with unit-gain flashes, in powers of 1/z",
          ["figure", "scheme", "denominator", "roots", "largest |z|", "method", "flag"], rows)


def describe(span):
    if span is None:
        return ["none", "", "", "0 %"]
    low, high = span.volts(CENTRE, SPAN)
    return [f"{span.low:+.4f} to {span.high:+.4f}", f"{low:.3f} V", f"{high:.3f} V",
            f"{100 * span.width:.1f} %"]


def comparison(scheme, counterpart, target, found, ranges):
    """Ratio of the last accumulators' swings, over the target range if both stay in range"""
    mine, theirs = found[scheme.name].peaks[-1], found[counterpart.name].peaks[-1]
    if max(mine, theirs) <= sweep.RANGE:
        return f"{TARGET} range", f"{mine / theirs:.2f}"
    own, other = ranges[scheme.name], ranges[counterpart.name]
    if own is None or other is None:
        return "", "no common range"
    span = sweep.common([own, other])
    if span.width < MINIMUM_COMPARISON:
        return "", "no common range"
    mine = sweep.swings(scheme, span).peaks[-1]
    theirs = sweep.swings(counterpart, span).peaks[-1]
    return f"{span.low:+.3f} to {span.high:+.3f}", f"{mine / theirs:.2f}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        built = schemes.schemes(parse_overrides(arguments))
    except ValueError as err:
        print(f"loop: {err}")
        return 2
    names = {scheme.name: scheme for scheme in built}

    print("loop: resolution")
    resolution_tables()

    print()
    print("loop: denominators and roots")
    stability_table(built)

    # Find each scheme's convertible range
    ranges = {}
    for scheme in built:
        print(f"loop: {scheme.name}: {sweep.GRID + 1} inputs from reset for {sweep.CYCLES} cycles")
        try:
            ranges[scheme.name] = sweep.input_range(scheme)
        except RuntimeError:
            ranges[scheme.name] = None
    rows = [[scheme.figure, scheme.name, *describe(ranges[scheme.name])] for scheme in built]
    table(f"Convertible input range, every accumulator within {sweep.RANGE:g} span from reset",
          ["figure", "scheme", "DC input in spans", "low", "high", "of span"], rows)

    # Sweep every scheme over the target's range
    target = ranges[TARGET]
    if target is None:
        print(f"loop: {TARGET} has no convertible range")
        return 1
    found = {}
    for scheme in built:
        print(f"loop: {scheme.name}: swings over the {TARGET} range")
        found[scheme.name] = sweep.swings(scheme, target)
    reference = found["first_order"].peaks[0]
    rows = []
    for scheme in built:
        swing = found[scheme.name]
        for index, (peak, where) in enumerate(zip(swing.peaks, swing.inputs)):
            away = peak > sweep.RUNAWAY
            rows.append([scheme.figure if index == 0 else "", scheme.name if index == 0 else "",
                         index + 1, "runs away" if away else f"{peak:.3f}", f"{where:+.4f}",
                         "" if away else f"{peak / reference:.2f}",
                         f"{swing.dac_peak:.3f}" if index == 0 else ""])
    table(f"Largest swing in spans over the {TARGET} range, against the first-order loop",
          ["figure", "scheme", "acc", "swing", "at input", "ratio", "DAC peak"], rows)

    # Compare the paper's statements over the target range, or the pair's own ranges
    rows = []
    for name, (ratio, words) in PAPER.items():
        scheme = names[name]
        counterpart = names[scheme.counterpart]
        span, model = comparison(scheme, counterpart, target, found, ranges)
        rows.append([scheme.figure, name, counterpart.name, span, model, ratio, words])
    table("Last accumulator's swing against the same-order incremental loop",
          ["figure", "scheme", "against", "over", "model", "paper", "paper's words"], rows)

    # Scale the target's first accumulator to volts
    peak = found[TARGET].peaks[0]
    low, high = output_swing(peak)
    print()
    print(f"First accumulator of {names[TARGET].figure} over its range, a1 = {A1:g}")
    print(f"swing = {peak:.4f} spans at input {found[TARGET].inputs[0]:+.4f}")
    print(f"output = {low:.3f} V to {high:.3f} V against {OUTPUT_LOW} V to {OUTPUT_HIGH} V, "
          f"{'fits' if fits(peak) else 'does not fit'}")
    print(f"largest a1 that fits = {largest_a1(peak):.2f}")
    return 0
