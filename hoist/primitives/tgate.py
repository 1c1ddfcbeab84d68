"""Transmission gate"""

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import PAD, finger_row, is_source_column, junctions, lowest_drain_bar, ring, via1

# Fingers and finger width in nm, nfet then pfet, and the channel length in nm. At ss_cold near 0.9 V the nfet
# conducts more per um in wide fingers and the pfet in narrow ones. In the long size the nfet's junctions on a balance
# the pfet's when hot, and 0.19 um lies inside a length bin of the kit, whose bins differ by over 10 % at 0.18 um.
SIZES = {
    "s": ((1, 2000), (2, 2000), 150),
    "m": ((3, 4000), (10, 2000), 150),
    "l": ((6, 4000), (19, 2000), 150),
    "long": ((5, 4000), (37, 2000), 190),
}


def fingers(width, length, count):
    """Drain and source net and junctions of every finger of a row, left to right

    The row's source columns join a and its drain columns b. Each finger is
    written with its drain on the column to its right.
    """
    nets = ["a" if is_source_column(index) else "b" for index in range(count + 1)]
    return [{"drain": nets[i + 1], "source": nets[i], **values}
            for i, values in enumerate(junctions(width, length, [False] * count))]


def devices(size):
    """Device list for the netlist template"""
    (n_fingers, n_width), (p_fingers, p_width), length = SIZES[size]
    return {"n_width": n_width / 1000, "p_width": p_width / 1000, "length": length / 1000,
            "nfets": fingers(n_width, length, n_fingers), "pfets": fingers(p_width, length, p_fingers)}


def tgate(size):
    (n_fingers, n_width), (p_fingers, p_width), length = SIZES[size]
    cell = Cell(f"tgate_{size}")

    # Rows with their drain bars level
    drain_y = max(lowest_drain_bar(n_width), lowest_drain_bar(p_width))
    nrow = finger_row("n", n_width, length, n_fingers, drain_y)
    prow = finger_row("p", p_width, length, p_fingers, drain_y)
    margin = r.RING_CLEARANCE + r.TAP_BAND

    # Nfet in its p-tap ring
    nbox = nrow.cell.bbox()
    cell.paste(nrow.cell, -nbox.x0 + margin, 0)
    nshift = -nbox.x0 + margin
    nring = Box(0, nbox.y0 - margin, nbox.width + 2 * margin, nbox.y1 + margin)
    vss = ring(cell, "ptap", nring)

    # Pfet mirrored so that its gate pad faces right, in its n-well ring
    pbox = prow.cell.bbox()
    well_x0 = nring.x1 + r.PTAP_TO_NWELL_GAP
    pring_x0 = well_x0 + r.DIFFTAP_10_NWELL_ENCLOSES_NTAP
    pring = Box(pring_x0, pbox.y0 - margin, pring_x0 + pbox.width + 2 * margin, pbox.y1 + margin)
    pshift = pring.x0 + margin + pbox.x1
    cell.paste(prow.cell, pshift, 0, mirror=True)
    vdd = ring(cell, "ntap", pring)

    # Terminals in cell coordinates
    n_source = nrow.source.moved(nshift, 0)
    n_drain = nrow.drain.moved(nshift, 0)
    n_gate = nrow.gate.moved(nshift, 0)
    p_source = prow.source.moved(pshift, 0, mirror=True)
    p_drain = prow.drain.moved(pshift, 0, mirror=True)
    p_gate = prow.gate.moved(pshift, 0, mirror=True)
    left = nring.x0
    right = pring.x1

    # Metal 2 across both rows
    for port, name, n_bar, p_bar in ((1, "a", n_source, p_source), (2, "b", n_drain, p_drain)):
        for bar in (n_bar, p_bar):
            via1(cell, (bar.x0 + bar.x1) // 2, (bar.y0 + bar.y1) // 2)
        wire = cell.add("metal2", left, n_bar.y0, right, n_bar.y1)
        cell.label(name, "metal2", Box(left, wire.y0, left + PAD, wire.y1), port=port)

    # Gates out to the sides on metal 2
    for pad in (n_gate, p_gate):
        via1(cell, (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2)
    en = cell.add("metal2", left, n_gate.y0, n_gate.x1, n_gate.y1)
    cell.label("en", "metal2", Box(left, en.y0, left + PAD, en.y1), port=3)
    en_b = cell.add("metal2", p_gate.x0, p_gate.y0, right, p_gate.y1)
    cell.label("en_b", "metal2", Box(right - PAD, en_b.y0, right, en_b.y1), port=4)

    # Supplies on the ring metal
    cell.label("vdd", "metal1", Box(vdd.x0, vdd.y0, vdd.x0 + vdd.height, vdd.y1), port=5, use="power")
    cell.label("vss", "metal1", Box(vss.x0, vss.y0, vss.x0 + vss.height, vss.y1), port=6, use="ground")
    return cell
