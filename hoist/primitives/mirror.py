"""Interdigitated current mirror"""

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import PAD, ring
from hoist.matched import column_nets, finger_nets, matched_row, tie_dummies

# Two-finger units of reference (r) and output (o), the reference in the middle
UNITS = {"s": "roor", "m": "ooroo", "l": "ooooroooo"}

# Finger width and length in nm, the ring, and the rail of each kind
KINDS = {
    "n": {"width": 2000, "length": 1000, "ring": "ptap", "rail": "vss", "use": "ground", "model": "nfet_01v8"},
    "p": {"width": 5000, "length": 2000, "ring": "ntap", "rail": "vdd", "use": "power", "model": "pfet_01v8"},
}
GATES = {"r": "in", "o": "in"}
DRAINS = {"r": "in", "o": "out"}


def name(kind, size):
    return f"mirror_{size}" if kind == "n" else f"mirror_p_{size}"


def row(kind, size):
    """Finger keys and column nets of the row"""
    gates = [None] + [key for key in UNITS[size] for _ in range(2)] + [None]
    return gates, column_nets(gates, DRAINS, KINDS[kind]["rail"], "source")


def fingers(kind, size):
    """Every finger as drain, gate and source nets with its junctions, dummies included"""
    values = KINDS[kind]
    rail = values["rail"]
    return finger_nets(*row(kind, size), GATES, rail, rail, values["width"], values["length"])


def devices(kind, size):
    """Values for the netlist template"""
    values = KINDS[kind]
    return {"fingers": fingers(kind, size), "width": values["width"] / 1000,
            "length": values["length"] / 1000, "rail": values["rail"], "model": values["model"]}


def mirror(kind, size):
    values = KINDS[kind]
    rail = values["rail"]
    cell = Cell(name(kind, size))
    gates, columns = row(kind, size)
    drawn = matched_row(kind, values["width"], values["length"], gates, columns, GATES)
    cell.paste(drawn.cell)
    inner = cell.bbox()

    # Guard ring with the source bar joined to its bottom side
    margin = r.RING_CLEARANCE + r.TAP_BAND
    outline = inner.grown(margin)
    band = ring(cell, values["ring"], outline)
    source = drawn.source
    cell.add("metal1", source.x0, band.y0, source.x1, source.y1)

    # Dummy gates to the ring
    tie_dummies(cell, drawn, outline)

    # Drain lines across the cell
    for port, net in enumerate(("in", "out"), start=1):
        line_y = drawn.lines[net]
        cell.add("metal2", outline.x0, line_y - PAD // 2, outline.x1, line_y + PAD // 2)
        cell.label(net, "metal2", Box(outline.x0, line_y - PAD // 2, outline.x0 + PAD, line_y + PAD // 2),
                   port=port)
    cell.label(rail, "metal1", Box(band.x0, band.y0, band.x0 + band.height, band.y1), port=3,
               use=values["use"])
    return cell
