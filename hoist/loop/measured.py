"""Resolution from the measured OTA noise"""

import pathlib
import re
import sys

from hoist.loop import resolution

CORNERS = ("tt", "ss_hot", "ff_hot")
FIGURES = ("temperature_c", "cs_pf", "vn_4k_uv", "vn_8k_uv", "vn_sampled_uv")
FLASH_BITS = 3

# Band of the OTA's own noise that each conversion length passes
BANDS = {64: "vn_8k_uv", 128: "vn_4k_uv"}

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) += +(\S+)\s*$")


def read_figures(log, names=FIGURES):
    """Figures that a bench printed as name = value, refusing a missing or unreadable one"""
    log = pathlib.Path(log)
    if not log.is_file():
        raise ValueError(f"no bench log at {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{log}: {name} is printed twice")
            found[name] = resolution.coefficient(name, value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log}: no figure {', '.join(missing)}")
    return found


def terms(figures, n):
    """kT/C, sampled and band terms at the input in uV, and their total"""
    gain = resolution.noise_gain(n)
    capacitance = figures["cs_pf"] * 1e-12
    ktc = resolution.ktc_uv(capacitance, figures["temperature_c"]) * gain
    sampled = figures["vn_sampled_uv"] * gain
    band = figures[BANDS[n]]
    total = resolution.input_noise_uv(n, capacitance, figures["temperature_c"], band, figures["vn_sampled_uv"])
    return ktc, sampled, band, total


def report(run):
    """Rows of the resolution at each corner and conversion length, and the least bits at each length"""
    rows = []
    for corner in CORNERS:
        figures = read_figures(pathlib.Path(run) / "spec" / "noise" / corner / "run.log")
        for n in BANDS:
            ktc, sampled, band, total = terms(figures, n)
            quantized = resolution.second_order_bits(n, FLASH_BITS)
            rows.append({"corner": corner, "n": n, "ktc_uv": ktc, "sampled_uv": sampled, "band_uv": band,
                         "total_uv": total, "noise_bits": resolution.noise_bits(total),
                         "bits": resolution.combined_bits(quantized, total)})
    least = {n: min((row for row in rows if row["n"] == n), key=lambda row: row["bits"]) for n in BANDS}
    return rows, least


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    run = arguments[0] if arguments else "build/signoff/accumulator"
    print(f"resolution: measured noise from the noise bench of {run}")
    try:
        rows, least = report(run)
    except ValueError as err:
        print(f"resolution: {err}")
        return 1

    # Table of every corner and length
    print(f"{'corner':8s}{'N':>5s}{'kT/C uV':>10s}{'sampled uV':>12s}{'band uV':>10s}{'total uV':>10s}"
          f"{'noise bits':>12s}{'bits with (5)':>15s}")
    for row in rows:
        print(f"{row['corner']:8s}{row['n']:5d}{row['ktc_uv']:10.2f}{row['sampled_uv']:12.2f}{row['band_uv']:10.2f}"
              f"{row['total_uv']:10.2f}{row['noise_bits']:12.2f}{row['bits']:15.2f}")
    for n, row in least.items():
        print(f"least bits at N = {n}: {row['bits']:.2f} at {row['corner']}, {row['total_uv']:.2f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
