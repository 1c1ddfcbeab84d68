"""Common-centroid MiM array"""

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import PAD, ring, via1
from hoist.matched import VIA2_DRAWN, via2

# Groups inside the ring, top row first: a and b are the two capacitors and d a dummy
PATTERNS = {
    "s": ["ab",
          "ba"],
    "m": ["dbbd",
          "baab",
          "baab",
          "dbbd"],
    "l": ["dbddbd",
          "babbab",
          "dbaabd",
          "dbaabd",
          "babbab",
          "dbddbd"],
}
NETS = {"a": ("ta", "ba"), "b": ("tb", "bb"), "d": ("vss", "vss")}
PORTS = ("ta", "ba", "tb", "bb", "vss")

SIDE = r.MIM_UNIT
CENTRE = SIDE // 2
PITCH_X = SIDE + r.MIM_COLUMN_GAP
PITCH_Y = SIDE + r.MIM_ROW_GAP
VIA3_DRAWN = r.VIA3_1_SIZE + 2 * r.VIA3_4_M3_ENCLOSURE
LINE = 400                  # metal 2 and metal 4 lines, m2.5 and m4.3 around a via
TOP_CONTACT = 1600          # height of the via 3 column on a top plate
BUS = 800
BUS_GAP = 400
BUS_CLEARANCE = r.CAPM_11_M3_SPACING + 60
OVERHANG = 100              # line end past a via, m2.5 and m4.3 along the line
CONTACT_COVER = 5           # metal 4 past a via 3 box, m4.3 less via3.4

# Unit-local x of the top plate contact and of the bottom plate's via 2, by group
TOP_X = {"a": CENTRE - 1500, "b": CENTRE + 1500, "d": CENTRE - 500}
BOTTOM_X = {"a": CENTRE - 2500, "b": CENTRE + 2500, "d": CENTRE + 500}

# Vias in the strip below the top plate, each box clear of the capm by capm.5 and capm.8
VIA2_TOP = -(r.CAPM_8_VIA2_SPACING - r.VIA2_4_M2_ENCLOSURE)
VIA3_TOP = -(r.CAPM_5_VIA3_SPACING - r.VIA3_4_M3_ENCLOSURE)


def grid(size):
    """Group of every unit by (column, row), the ring of dummies included"""
    inner = PATTERNS[size]
    count = len(inner) + 2
    groups = {}
    for row in range(count):
        for column in range(count):
            ring = row in (0, count - 1) or column in (0, count - 1)
            groups[column, row] = "d" if ring else inner[count - 2 - row][column - 1]
    return groups


def count(size, group):
    """Number of units of a group"""
    return "".join(PATTERNS[size]).count(group)


def units(size):
    """Top and bottom net of every unit, row by row from the bottom"""
    groups = grid(size)
    return [dict(zip(("top", "bottom"), NETS[groups[key]]))
            for key in sorted(groups, key=lambda key: (key[1], key[0]))]


def devices(size):
    """Values for the netlist template"""
    return {"units": units(size), "side": SIDE / 1000}


def centre(bus):
    return (bus.y0 + bus.y1) // 2


def square(cell, layer, x, y, size):
    cell.add(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def unit(cell, group, x, y):
    """One unit with its top plate at (x, y): plate, contacts and, for a dummy, the tie"""
    cell.add("metal3", x - r.CAPM_3_M3_ENCLOSURE, y - r.MIM_STRIP,
             x + SIDE + r.CAPM_3_M3_ENCLOSURE, y + SIDE + r.CAPM_3_M3_ENCLOSURE)
    cell.add("mimcap", x, y, x + SIDE, y + SIDE)

    # Top plate contact
    top = x + TOP_X[group]
    cell.add("mimcc", top - VIA3_DRAWN // 2, y + CENTRE - TOP_CONTACT // 2,
             top + VIA3_DRAWN // 2, y + CENTRE + TOP_CONTACT // 2)

    # Bottom plate via 2
    bottom = x + BOTTOM_X[group]
    via2(cell, bottom, y + VIA2_TOP - VIA2_DRAWN // 2)

    # Tie a dummy's top plate to its bottom plate
    if group == "d":
        cell.add("via3", top - VIA3_DRAWN // 2, y + VIA3_TOP - VIA3_DRAWN,
                 top + VIA3_DRAWN // 2, y + VIA3_TOP)
        cell.add("metal4", top - LINE // 2, y + VIA3_TOP - VIA3_DRAWN - CONTACT_COVER,
                 top + LINE // 2, y + CENTRE + TOP_CONTACT // 2 + CONTACT_COVER)


def bottom_line(cell, line, bus, highest):
    """A metal 2 column line from a bus up to the bottom-plate via 2 of the unit at highest"""
    middle = centre(bus)
    cell.add("metal2", line - LINE // 2, middle - VIA2_DRAWN // 2 - OVERHANG, line + LINE // 2, highest)
    via2(cell, line, middle)


def dummy_line(cell, line, tie, highest):
    """A metal 2 column line from the ring's tie up to the dummy unit at highest"""
    cell.add("metal2", line - LINE // 2, tie - PAD // 2, line + LINE // 2, highest)
    via1(cell, line, tie)


def top_line(cell, line, bus, contact):
    """A metal 4 column line from the top-plate contact edge at contact to a bus above or below it"""
    middle = centre(bus)
    if middle > contact:
        cell.add("metal4", line - LINE // 2, contact, line + LINE // 2, middle + VIA3_DRAWN // 2 + OVERHANG)
    else:
        cell.add("metal4", line - LINE // 2, middle - VIA3_DRAWN // 2 - OVERHANG, line + LINE // 2, contact)
    square(cell, "via3", line, middle, VIA3_DRAWN)


def cap_array(size):
    cell = Cell(f"cap_array_{size}")
    groups = grid(size)
    count = len(PATTERNS[size]) + 2
    for (column, row), group in groups.items():
        unit(cell, group, column * PITCH_X, row * PITCH_Y)
    left = -r.CAPM_3_M3_ENCLOSURE
    right = (count - 1) * PITCH_X + SIDE + r.CAPM_3_M3_ENCLOSURE

    # Metal 3 buses below and above the array, clear of every top plate by capm.11
    below = {}
    for order, net in enumerate(("ba", "bb")):
        top = -BUS_CLEARANCE - order * (BUS + BUS_GAP)
        below[net] = cell.add("metal3", left, top - BUS, right, top)
    above = {}
    highest = (count - 1) * PITCH_Y + SIDE
    for order, net in enumerate(("ta", "tb")):
        bottom = highest + BUS_CLEARANCE + order * (BUS + BUS_GAP)
        above[net] = cell.add("metal3", left, bottom, right, bottom + BUS)

    # Guard ring on vss, which also ties the substrate under the array
    outline = cell.bbox().grown(r.RING_CLEARANCE + r.TAP_BAND)
    band = ring(cell, "ptap", outline)
    tie = (band.y0 + band.y1) // 2

    # Column lines, bottom plates on metal 2 down and top plates on metal 4 up
    for column in range(count):
        x = column * PITCH_X
        for group in "abd":
            rows = [row for row in range(count) if groups[column, row] == group]
            if not rows:
                continue
            top_net, bottom_net = NETS[group]
            if group == "d":
                dummy_line(cell, x + BOTTOM_X[group], tie, max(rows) * PITCH_Y)
                continue
            bottom_line(cell, x + BOTTOM_X[group], below[bottom_net], max(rows) * PITCH_Y)
            lowest = min(rows) * PITCH_Y + CENTRE - TOP_CONTACT // 2 - CONTACT_COVER
            top_line(cell, x + TOP_X[group], above[top_net], lowest)

    # Ports at the left ends of the buses and on the ring
    buses = {**below, **above}
    for port, net in enumerate(PORTS[:4], start=1):
        bus = buses[net]
        cell.label(net, "metal3", Box(bus.x0, bus.y0, bus.x0 + BUS, bus.y1), port=port)
    cell.label("vss", "metal1", Box(band.x0, band.y0, band.x0 + band.height, band.y1), port=5,
               use="ground")
    return cell
