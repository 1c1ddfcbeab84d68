"""Library build"""

import argparse
import pathlib
import sys

import jinja2

from hoist import magic
from hoist.netlist import render
from hoist.primitives import rings, tgate

SIZES = ("s", "m", "l")

# Sweep of the switch bench in volts
BENCH_VALUES = {"low": 0.3, "high": 1.5, "increment": 0.01, "step": 0.01}


def cells():
    """Every primitive cell with its netlist"""
    for size in SIZES:
        yield rings.ptap_ring(size), render("ring.spice.j2", name=f"ptap_ring_{size}", port="vss")
        yield rings.nwell_ring(size), render("ring.spice.j2", name=f"nwell_ring_{size}", port="vdd")
        yield tgate.tgate(size), render("tgate.spice.j2", name=f"tgate_{size}", **tgate.devices(size))


def benches(source, target):
    """Render every bench template under benches/"""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(source),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    templates = sorted(pathlib.Path(source).glob("*.sp.j2"))
    if not templates:
        raise FileNotFoundError(f"no bench template in {source}")
    target.mkdir(parents=True, exist_ok=True)
    for template in templates:
        deck = target / template.name.removesuffix(".j2")
        deck.write_text(environment.get_template(template.name).render(**BENCH_VALUES))
        print(f"build: bench {deck}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hoist.build")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--benches", default="benches", help="bench template folder")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    spice = out / "spice"
    spice.mkdir(parents=True, exist_ok=True)

    # Layouts and netlists
    for cell, netlist in cells():
        gds = magic.write(cell, out)
        (spice / f"{cell.name}.spice").write_text(netlist)
        print(f"build: {cell.name}: {gds} and {spice / cell.name}.spice")

    benches(args.benches, out / "benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
