"""Library build"""

import argparse
import pathlib
import sys

import jinja2

from hoist import magic, settle, symbols
from hoist.blocks import accumulator, ota
from hoist.netlist import render
from hoist.primitives import cap_array, diffpair, mirror, rings, tgate

SIZES = ("s", "m", "l")

# Blocks whose LEF abstract the build writes, and which lef/ holds as committed
LEF_CELLS = (accumulator.NAME,)

# Switch sweep in volts, and the bench decks with their templates and values
SWITCH_SWEEP = {"low": 0.3, "high": 1.5, "increment": 0.01, "step": 0.01}
LEAK_LEVELS = {"level": 0.9, "high": 1.5, "low": 0.3}
BENCHES = {
    "tgate": ("tgate.sp.j2", {"cell": "tgate_l", **SWITCH_SWEEP}),
    "tgate_m": ("tgate.sp.j2", {"cell": "tgate_m", **SWITCH_SWEEP}),
    "tgate_s": ("tgate.sp.j2", {"cell": "tgate_s", **SWITCH_SWEEP}),
    "tgate_long": ("tgate.sp.j2", {"cell": "tgate_long", **SWITCH_SWEEP}),
    "leak": ("leak.sp.j2", {"cell": "tgate_long", **LEAK_LEVELS}),
    "leak_l": ("leak.sp.j2", {"cell": "tgate_l", **LEAK_LEVELS}),
    "mirror": ("mirror.sp.j2", {"cell": "mirror_m", "ratio": 4, "current": 5}),
    "pair": ("pair.sp.j2", {"cell": "diffpair_m", "load": "mirror_p_s", "tail": 10, "common_mode": 0.9,
                            "span": 20, "step": 0.05}),
    "caps": ("caps.sp.j2", {"cell": "cap_array_m", "frequency": "1e6",
                            "units_a": cap_array.count("m", "a"), "units_b": cap_array.count("m", "b")}),
}

# OTA benches, with the accumulator's switch and capacitor array around it in the networks
OTA = {"cell": ota.NAME, "bias": "5u", "common_mode": 0.9, "load": "1p"}
NETWORK = {"switch": accumulator.SWITCH, "reset": accumulator.RESET, "capacitors": "cap_array_l", "points": 50}
SWING = {"low": 0.3, "high": 1.5, "step": 0.1}
SWING["shifts"] = [round(SWING["low"] + index * SWING["step"] - OTA["common_mode"], 1)
                   for index in range(round((SWING["high"] - SWING["low"]) / SWING["step"]) + 1)]
SWEEP = {"sweep_start": 1, "sweep_stop": "1g", "sweep_points": 20}
NOISE = {"band_stop": "500e3", "band_128": "4e3", "band_64": "8e3", "spectrum_stop": "1meg",
         "sampled_start": "10k", "sampled_stop": "2g", "points": 25, "separate_operating_point": False}
BENCHES.update({
    "ac": ("ac.sp.j2", {**OTA, **SWEEP}),
    "swing": ("swing.sp.j2", {**OTA, **SWING}),
    "loop": ("loop.sp.j2", {**OTA, **NETWORK, "start": "1k", "stop": "1g"}),
    "offset": ("offset.sp.j2", OTA),
    "psrr": ("psrr.sp.j2", {**OTA, "points": 50}),
    "noise": ("noise.sp.j2", {**OTA, **NETWORK, **NOISE}),
    "settle": ("settle.sp.j2", {**OTA, "cell": accumulator.NAME, **settle.values()}),
})

# The noise bench as it was, with 50 points a decade and an operating point of its own before the analyses, and
# with only its points lowered, for the noise cost study
BENCHES.update({f"noise_{points}": ("noise.sp.j2", {**OTA, **NETWORK, **NOISE, "points": points,
                                                     "separate_operating_point": True})
                for points in (50, NOISE["points"])})

# The settle bench at other maximum steps, for the step study
BENCHES.update({
    f"settle_{round(step * 1000)}ps": ("settle.sp.j2", {**OTA, "cell": accumulator.NAME, **settle.values(),
                                                         "time_step": f"{step}n", "max_step": f"{step}n"})
    for step in settle.STUDY_STEPS})


def cells():
    """Every primitive cell with its netlist"""
    for size in SIZES:
        yield rings.ptap_ring(size), render("ring.spice.j2", name=f"ptap_ring_{size}", port="vss")
        yield rings.nwell_ring(size), render("ring.spice.j2", name=f"nwell_ring_{size}", port="vdd")
        for kind in ("n", "p"):
            yield mirror.mirror(kind, size), render("mirror.spice.j2", name=mirror.name(kind, size),
                                                    **mirror.devices(kind, size))
        yield cap_array.cap_array(size), render("cap_array.spice.j2", name=f"cap_array_{size}",
                                                **cap_array.devices(size))
    for size in tgate.SIZES:
        yield tgate.tgate(size), render("tgate.spice.j2", name=f"tgate_{size}", **tgate.devices(size))
    for size in diffpair.SIZES:
        yield diffpair.diffpair(size), render("diffpair.spice.j2", name=f"diffpair_{size}",
                                              **diffpair.devices(size))


def blocks():
    """Every block with its netlist"""
    yield ota.layout(), ota.netlist()
    yield accumulator.layout(), accumulator.netlist()


def benches(source, target):
    """Render every bench deck from its template under benches/"""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(source),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    target.mkdir(parents=True, exist_ok=True)
    for name, (template, values) in BENCHES.items():
        deck = target / f"{name}.sp"
        deck.write_text(environment.get_template(template).render(**values))
        print(f"build: bench {deck}")


def netlists(names):
    """Print the netlists of the named cells"""
    found = {cell.name: netlist for cell, netlist in cells()}
    found.update((cell.name, netlist) for cell, netlist in blocks())
    unknown = [name for name in names if name not in found]
    if unknown:
        print(f"build: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 1
    for name in names:
        print(found[name], end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hoist.build")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--benches", default="benches", help="bench template folder")
    parser.add_argument("--netlists", nargs="+", metavar="CELL", help="print these cells' netlists and build nothing")
    args = parser.parse_args(argv)
    if args.netlists:
        return netlists(args.netlists)
    out = pathlib.Path(args.out)
    spice = out / "spice"
    spice.mkdir(parents=True, exist_ok=True)

    # Layouts and netlists
    written = {}
    for cell, netlist in cells():
        gds = magic.write(cell, out)
        (spice / f"{cell.name}.spice").write_text(netlist)
        written[cell.name] = netlist
        print(f"build: {cell.name}: {gds} and {spice / cell.name}.spice")

    # Block layouts and netlists
    for cell, netlist in blocks():
        gds = magic.write(cell, out)
        (spice / f"{cell.name}.spice").write_text(netlist)
        written[cell.name] = netlist
        print(f"build: {cell.name}: {gds} and {spice / cell.name}.spice")

    # LEF abstracts of the blocks handed over
    for name in LEF_CELLS:
        print(f"build: {name}: {magic.write_lef(name, out)}")

    # xschem symbols and the netlists they include
    for path in symbols.write(out / "xschem", written):
        print(f"build: symbol {path} and {path.with_suffix('.spice')}")

    benches(args.benches, out / "benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
