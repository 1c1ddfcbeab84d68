"""xschem symbols"""

import argparse
import pathlib
import sys

from hoist.blocks import accumulator, ota

# Each symbol's ports in the order of its subcircuit, and the cells whose netlists come before its own in the
# netlist that it includes
SYMBOLS = {
    accumulator.NAME: (accumulator.PORTS, tuple(accumulator.cells())),
    ota.NAME: (ota.PORTS, ()),
}
VERSION = "xschem version=3.4.7 file_version=1.2"

# A symbol includes the netlist that the build writes beside its own copy of the symbols, found from the folder that
# holds the symbol, so that xschem writes the real subcircuits into the netlist and not an empty one
INCLUDE = "../build/xschem"

# Sides of the pins that do not sit on the left, and the pins that are not inputs
SIDES = {"vdd": "top", "vss": "bottom", "out": "right"}
DIRECTIONS = {"vdd": "inout", "vss": "inout", "out": "out"}

# Sizes in xschem units
PITCH = 20
HALF_WIDTH = 130
STUB = 20
PIN = 2.5
TEXT = 0.2
TITLE = 0.3


def number(value):
    return f"{value:g}"


def include(name):
    """The symbol's spice_sym_def, an .include of its netlist as an absolute path"""
    folder = f"[file dirname [abs_sym_path {name}.sym]]"
    return f"tcleval(.include [file normalize {folder}/{INCLUDE}/{name}.spice])"


def places(ports):
    """Each pin's position, its stub's inner end and its label's place, in the order of the ports"""
    left = [port for port in ports if SIDES.get(port, "left") == "left"]
    top, bottom = -PITCH, len(left) * PITCH
    middle = (len(left) - 1) // 2 * PITCH
    found = []
    for port in ports:
        side = SIDES.get(port, "left")
        if side == "left":
            y = left.index(port) * PITCH
            found.append((port, (-HALF_WIDTH - STUB, y), (-HALF_WIDTH, y), (-HALF_WIDTH + 5, y - 6, 0, "")))
        elif side == "right":
            found.append((port, (HALF_WIDTH + STUB, middle), (HALF_WIDTH, middle), (HALF_WIDTH - 5, middle - 6, 1, "")))
        elif side == "top":
            found.append((port, (0, top - STUB), (0, top), (0, top + 3, 0, "hcenter=1")))
        else:
            found.append((port, (0, bottom + STUB), (0, bottom), (0, bottom - 17, 0, "hcenter=1")))
    return found, (top, bottom, middle)


def symbol(name, ports):
    """The symbol's text with its pins in the order of the ports"""
    pins, (top, bottom, middle) = places(ports)
    lines = [
        f"v {{{VERSION}",
        f"* Written by python -m hoist.symbols from the ports of the {name} subcircuit, in their order",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="{include(name)}"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # Stubs, then the body, then the pins in port order, which xschem keeps as the order of @pinlist
    for _, start, end, _ in pins:
        (x0, y0), (x1, y1) = sorted((start, end))
        lines.append(f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}")
    lines.append(f"B 4 {-HALF_WIDTH} {top} {HALF_WIDTH} {bottom} {{fill=0}}")
    for port, (x, y), _, _ in pins:
        box = " ".join(number(value) for value in (x - PIN, y - PIN, x + PIN, y + PIN))
        lines.append(f"B 5 {box} {{name={port} dir={DIRECTIONS.get(port, 'in')}}}")

    # Pin labels, the cell's name and the instance's name
    for port, _, _, (x, y, flip, align) in pins:
        lines.append(f"T {{{port}}} {number(x)} {number(y)} 0 {flip} {TEXT} {TEXT} {{{align}}}")
    lines.append(f"T {{@symname}} 0 {middle + PITCH // 2} 0 0 {TITLE} {TITLE} {{hcenter=1 vcenter=1}}")
    lines.append(f"T {{@name}} {HALF_WIDTH} {top - 4} 2 1 {TEXT} {TEXT} {{}}")
    return "\n".join(lines) + "\n"


def library(name, netlists):
    """The netlist that the symbol includes, its cell's subcircuit after those of the cells inside it"""
    _, inside = SYMBOLS[name]
    missing = [cell for cell in (*inside, name) if cell not in netlists]
    if missing:
        raise ValueError(f"no netlist of {', '.join(missing)} for the {name} symbol")
    return "".join(netlists[cell] for cell in (*inside, name))


def write(folder, netlists=None):
    """Write every symbol into the folder, and beside them the netlists they include when given the cells' netlists"""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (ports, _) in SYMBOLS.items():
        path = folder / f"{name}.sym"
        path.write_text(symbol(name, ports))
        written.append(path)
        if netlists is not None:
            (folder / f"{name}.spice").write_text(library(name, netlists))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hoist.symbols")
    parser.add_argument("--out", default="xschem", help="folder of the symbols")
    args = parser.parse_args(argv)
    for path in write(args.out):
        print(f"symbols: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
