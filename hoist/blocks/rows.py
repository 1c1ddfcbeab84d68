"""Stacks of matched rows"""

from dataclasses import dataclass

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import PAD, finger_row, ring, via1
from hoist.matched import column_nets, finger_nets, matched_row, tie_dummies

ROW_SPACING = 400
RINGS = {"n": ("ptap", "vss"), "p": ("ntap", "vdd")}


@dataclass(frozen=True)
class Row:
    """Fingers of one matched row, each a device key or None for a dummy"""
    width: int
    length: int
    gates: tuple
    first: str
    gate_nets: dict
    drains: dict
    source: str

    def columns(self):
        return column_nets(list(self.gates), self.drains, self.source, self.first)

    def fingers(self, rail):
        return finger_nets(list(self.gates), self.columns(), self.gate_nets, self.source, rail, self.width,
                           self.length)


@dataclass
class Stack:
    """A ring of rows with a metal 2 line for every net, each across the whole ring"""
    cell: Cell
    outline: Box
    band: Box
    lines: list


def stack(name, kind, rows):
    """Matched rows stacked upwards in one guard ring

    A source on the rail joins the ring on metal 1, any other source gets a
    metal 2 line of its own along its bar.
    """
    tap, rail = RINGS[kind]
    cell = Cell(name)
    drawn = []
    y = 0
    for row in rows:
        matched = matched_row(kind, row.width, row.length, list(row.gates), row.columns(), row.gate_nets)
        box = matched.cell.bbox()
        dy = y - box.y0
        cell.paste(matched.cell, 0, dy)
        drawn.append((row, matched, dy))
        y = box.y1 + dy + ROW_SPACING
    inner = cell.bbox()

    # Guard ring
    outline = inner.grown(r.RING_CLEARANCE + r.TAP_BAND)
    band = ring(cell, tap, outline)
    metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2
    left, right = outline.x0 + metal, outline.x1 - metal

    lines = []
    for row, matched, dy in drawn:
        tie_dummies(cell, matched, outline, dy)
        found = {net: line_y + dy for net, line_y in matched.lines.items()}
        source = matched.source.moved(0, dy)

        # Source to the ring, or onto its own line
        if row.source == rail:
            cell.add("metal1", left, source.y0, right, source.y1)
        else:
            middle = (source.y0 + source.y1) // 2
            for column_x, net in zip(matched.centers, row.columns()):
                if net == row.source:
                    via1(cell, column_x, middle)
            found[row.source] = middle

        # Lines across the ring
        for line_y in found.values():
            cell.add("metal2", outline.x0, line_y - PAD // 2, outline.x1, line_y + PAD // 2)
        lines.append(found)
    return Stack(cell, outline, band, lines)


def gate_capacitor(name, width, length, fingers, gate):
    """An nfet whose source and drain join the ring, with its gate on a metal 2 line"""
    cell = Cell(name)
    drawn = finger_row("n", width, length, fingers)
    cell.paste(drawn.cell)
    inner = cell.bbox()
    outline = inner.grown(r.RING_CLEARANCE + r.TAP_BAND)
    band = ring(cell, "ptap", outline)
    metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2

    # Source bar down and drain bar up to the ring
    cell.add("metal1", drawn.source.x0, band.y0, drawn.source.x1, drawn.source.y1)
    cell.add("metal1", drawn.drain.x0, drawn.drain.y0, drawn.drain.x1, outline.y1 - metal)

    # Gate pad onto a line across the ring
    pad = drawn.gate
    middle = (pad.y0 + pad.y1) // 2
    via1(cell, (pad.x0 + pad.x1) // 2, middle)
    cell.add("metal2", outline.x0, middle - PAD // 2, outline.x1, middle + PAD // 2)
    return Stack(cell, outline, band, [{gate: middle}])
