"""Guard ring cells"""

from hoist.cell import Box, Cell
from hoist.devices import ring

OUTLINES = {"s": (4000, 3000), "m": (8000, 6000), "l": (16000, 10000)}


def ring_cell(name, kind, port, use, size):
    width, height = OUTLINES[size]
    cell = Cell(f"{name}_{size}")
    band = ring(cell, kind, Box(0, 0, width, height))
    cell.label(port, "metal1", Box(band.x0, band.y0, band.x0 + band.height, band.y1), port=1, use=use)
    return cell


def ptap_ring(size):
    return ring_cell("ptap_ring", "ptap", "vss", "ground", size)


def nwell_ring(size):
    return ring_cell("nwell_ring", "ntap", "vdd", "power", size)
