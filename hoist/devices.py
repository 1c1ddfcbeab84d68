"""Device drawing"""

from dataclasses import dataclass

from hoist import rules as r
from hoist.cell import Box, Cell

LAYERS = {
    "n": {"diff": "ndiffusion", "contact": "ndc"},
    "p": {"diff": "pdiffusion", "contact": "pdc"},
}

TAPS = {"ptap": ("psubstratepdiff", "psc"), "ntap": ("nsubstratendiff", "nsc")}

OUTER_SOURCE_DRAIN = r.CONTACT_SIDE_ENCLOSURE + r.LICON_1_SIZE + r.GATE_TO_CONTACT
INNER_SOURCE_DRAIN = 2 * r.GATE_TO_CONTACT + r.LICON_1_SIZE
PAD = r.VIA1_PAD
VIA1_DRAWN = r.VIA_1A_SIZE + 2 * r.VIA_4A_M1_ENCLOSURE


@dataclass
class FingerRow:
    """One diffusion row of gate fingers with its terminal bars in local coordinates"""
    cell: Cell
    source: Box
    drain: Box
    gate: Box


def contact_column(cell, contact, x0, y0, y1):
    """A licon strip with li and an mcon strip over it"""
    x1 = x0 + r.LICON_1_SIZE
    cell.add("locali", x0, y0 - r.LI_5_LICON_ENCLOSURE_ONE_SIDE, x1, y1 + r.LI_5_LICON_ENCLOSURE_ONE_SIDE)
    cell.add(contact, x0, y0, x1, y1)
    cell.add("viali", x0, y0, x1, y1)


def via1(cell, center_x, center_y):
    """A via 1 with metal 1 and metal 2 pads that meet via.5a and m2.5 on every side"""
    half = PAD // 2
    cell.add("metal1", center_x - half, center_y - half, center_x + half, center_y + half)
    cell.add("metal2", center_x - half, center_y - half, center_x + half, center_y + half)
    cut = VIA1_DRAWN // 2
    cell.add("via1", center_x - cut, center_y - cut, center_x + cut, center_y + cut)


def gate_pad_center(width):
    """Height of the gate pad centre above the bottom of the diffusion"""
    return width + r.GATE_BAR_GAP + r.LICON_8_POLY_ENCLOSURE + r.LICON_1_SIZE // 2


def lowest_drain_bar(width):
    """Least height of the drain bar that clears the gate pad"""
    return gate_pad_center(width) + PAD // 2 + r.M1_2_SPACING


def gate_positions(length, fingers):
    """Left edge of every gate finger on a diffusion that starts at 0, and the diffusion's right end"""
    gates = [OUTER_SOURCE_DRAIN + i * (length + INNER_SOURCE_DRAIN) for i in range(fingers)]
    return gates, gates[-1] + length + OUTER_SOURCE_DRAIN


def diffusion_regions(length, fingers):
    """Left and right end of every source or drain region of a row, left to right, one more than the fingers"""
    gates, right = gate_positions(length, fingers)
    edges = [0, *[x for gate in gates for x in (gate, gate + length)], right]
    return list(zip(edges[0::2], edges[1::2]))


def junctions(width, length, drain_left):
    """Drain and source area in um2 and perimeter in um of every finger of one diffusion row

    drain_left tells for each finger whether its drain is the region on its
    left. A region between two gates gives each finger half of it, and an end
    region belongs to its finger whole. The perimeter is the region's whole
    outline, gate edge included, since the kit's nfet_01v8 and pfet_01v8 set
    permod = 1 and take the gate edge, their effective width times nf, off
    ps and pd themselves.
    """
    regions = diffusion_regions(length, len(drain_left))
    ends = (0, len(regions) - 1)
    found = []
    for i, left in enumerate(drain_left):
        values = {}
        for terminal, index in zip(("d", "s") if left else ("s", "d"), (i, i + 1)):
            x0, x1 = regions[index]
            share = 1 if index in ends else 2
            values[f"a{terminal}"] = width * (x1 - x0) / share / 1e6
            values[f"p{terminal}"] = 2 * (width + x1 - x0) / share / 1e3
        found.append(values)
    return found


def is_source_column(index):
    """A finger row joins its even contact columns as the source and its odd ones as the drain"""
    return index % 2 == 0


def row_junctions(width, length, fingers):
    """Junctions of every finger of a finger row, whose finger i has column i on its left"""
    return junctions(width, length, [not is_source_column(i) for i in range(fingers)])


def finger_row(kind, width, length, fingers, drain_bar_y=None):
    """Gate fingers on one diffusion, sources joined below, drains above, gate pad on the left"""
    layers = LAYERS[kind]
    cell = Cell(f"{kind}_row")
    gates, right = gate_positions(length, fingers)

    # Diffusion and poly fingers
    cell.add(layers["diff"], 0, 0, right, width)
    bar_y0 = width + r.GATE_BAR_GAP
    for x in gates:
        cell.add("polysilicon", x, -r.POLY_8_ENDCAP, x + length, bar_y0)

    # Source and drain contacts
    contact_y0 = r.CONTACT_SIDE_ENCLOSURE
    contact_y1 = width - r.CONTACT_SIDE_ENCLOSURE
    columns = [r.CONTACT_SIDE_ENCLOSURE] + [x + length + r.GATE_TO_CONTACT for x in gates]
    for x in columns:
        contact_column(cell, layers["contact"], x, contact_y0, contact_y1)

    # Gate bar with its poly contact
    overhang = r.GATE_BAR_OVERHANG
    bar = Box(gates[0] - overhang, bar_y0, gates[-1] + length + overhang, bar_y0 + r.GATE_BAR_HEIGHT)
    cell.add("polysilicon", bar.x0, bar.y0, bar.x1, bar.y1)
    poly_contact = Box(bar.x0 + r.LICON_8A_POLY_ENCLOSURE_ONE_SIDE, bar.y0 + r.LICON_8_POLY_ENCLOSURE,
                       bar.x1 - r.LICON_8A_POLY_ENCLOSURE_ONE_SIDE, bar.y1 - r.LICON_8_POLY_ENCLOSURE)
    cell.add("pc", poly_contact.x0, poly_contact.y0, poly_contact.x1, poly_contact.y1)

    # Gate pad left of the row
    pad_x1 = -r.TERMINAL_BAR_GAP
    pad_center_y = gate_pad_center(width)
    gate = Box(pad_x1 - PAD, pad_center_y - PAD // 2, pad_x1, pad_center_y + PAD // 2)
    cell.add("locali", gate.x0, poly_contact.y0,
             poly_contact.x1 + r.LI_5_LICON_ENCLOSURE_ONE_SIDE, poly_contact.y1)
    mcon_x0 = gate.x0 + (PAD - r.CT_1_SIZE) // 2
    cell.add("viali", mcon_x0, poly_contact.y0, mcon_x0 + r.CT_1_SIZE, poly_contact.y1)
    cell.add("metal1", gate.x0, gate.y0, gate.x1, gate.y1)

    # Source and drain bars
    if drain_bar_y is None:
        drain_bar_y = lowest_drain_bar(width)
    if drain_bar_y < lowest_drain_bar(width):
        raise ValueError(f"drain bar at {drain_bar_y} nm would touch the gate pad")
    source_bar_y1 = -r.TERMINAL_BAR_GAP
    source_columns = [x for index, x in enumerate(columns) if is_source_column(index)]
    drain_columns = [x for index, x in enumerate(columns) if not is_source_column(index)]
    source = terminal_bar(cell, source_columns, source_bar_y1 - PAD, source_bar_y1)
    drain = terminal_bar(cell, drain_columns, drain_bar_y, drain_bar_y + PAD)
    for x in source_columns:
        cell.add("metal1", x - r.M1_4_MCON_ENCLOSURE, source.y0,
                 x + r.LICON_1_SIZE + r.M1_4_MCON_ENCLOSURE, width)
    for x in drain_columns:
        cell.add("metal1", x - r.M1_4_MCON_ENCLOSURE, 0,
                 x + r.LICON_1_SIZE + r.M1_4_MCON_ENCLOSURE, drain.y1)
    return FingerRow(cell, source, drain, gate)


def terminal_bar(cell, columns, y0, y1):
    """A metal 1 bar across the given contact columns, at least one via pad long"""
    x0 = columns[0] - r.M1_4_MCON_ENCLOSURE
    x1 = columns[-1] + r.LICON_1_SIZE + r.M1_4_MCON_ENCLOSURE
    if x1 - x0 < PAD:
        middle = (x0 + x1) // 2
        x0, x1 = middle - PAD // 2, middle - PAD // 2 + PAD
    cell.add("metal1", x0, y0, x1, y1)
    return Box(x0, y0, x1, y1)


def ring(cell, kind, outer):
    """A closed guard ring of tap, li and metal 1 on the outline, an n-well under an n-tap ring"""
    tap, tap_contact = TAPS[kind]
    band = r.TAP_BAND
    x0, y0, x1, y1 = outer.x0, outer.y0, outer.x1, outer.y1
    sides = [
        Box(x0, y0, x1, y0 + band),
        Box(x0, y1 - band, x1, y1),
        Box(x0, y0, x0 + band, y1),
        Box(x1 - band, y0, x1, y1),
    ]
    for side in sides:
        ring_segment(cell, tap, tap_contact, side)

    # N-well under the whole n-tap ring
    if kind == "ntap":
        e = r.DIFFTAP_10_NWELL_ENCLOSES_NTAP
        cell.add("nwell", x0 - e, y0 - e, x1 + e, y1 + e)
    m = (band - r.RING_METAL_BAND) // 2
    return Box(x0 + m, y0 + m, x1 - m, y0 + band - m)


def ring_segment(cell, tap, tap_contact, side):
    """One side of a ring, with its cuts kept clear of the corners"""
    metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2
    across = (r.TAP_BAND - r.LICON_1_SIZE) // 2
    along = r.TAP_BAND + r.CT_2_SPACING

    # Tap with li and metal 1 over it
    cell.add(tap, side.x0, side.y0, side.x1, side.y1)
    for layer in ("locali", "metal1"):
        cell.add(layer, side.x0 + metal, side.y0 + metal, side.x1 - metal, side.y1 - metal)

    # Licon and mcon cuts spread evenly along the side
    horizontal = side.width > side.height
    start, stop = (side.x0, side.x1) if horizontal else (side.y0, side.y1)
    start, stop = start + along, stop - along - r.LICON_1_SIZE
    steps = -(-(stop - start) // r.RING_CUT_PITCH)
    if stop - start < r.LICON_1_SIZE + r.LICON_2_SPACING:
        steps = 0
    for step in range(steps + 1):
        offset = start + (stop - start) * step // max(steps, 1) // r.GRID * r.GRID
        if horizontal:
            cut = Box(offset, side.y0 + across, offset + r.LICON_1_SIZE, side.y1 - across)
        else:
            cut = Box(side.x0 + across, offset, side.x1 - across, offset + r.LICON_1_SIZE)
        cell.add(tap_contact, cut.x0, cut.y0, cut.x1, cut.y1)
        cell.add("viali", cut.x0, cut.y0, cut.x1, cut.y1)
