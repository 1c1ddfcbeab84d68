"""Centroid check test layouts"""

# Sizes are in um. Fingers and contact columns are subcells of the top cell, so
# the check must read the layers recursively. A met1 stub crosses the met2
# straps of other nets without a via.
import klayout.db as kdb

L = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
     "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
     "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
     "capm": (89, 44), "nsdm": (93, 44), "met1_label": (68, 5), "met3_label": (70, 5),
     "met4_label": (71, 5)}
LENGTH = 0.15            # gate length
WIDTH = 1.0              # finger width, the diff height
COLUMN = 0.6             # source or drain column between two fingers
PITCH = LENGTH + COLUMN
CUT = 0.17               # licon and mcon
VIA = 0.15
HEAD = 0.33              # poly head, li1 pad
PAD = 0.23               # met1 pad and stub width
HEAD_GAP = 0.3           # diff edge to poly head
STRAP = 0.3              # met2 strap height

# Gate nets of the fingers and nets of the columns, left to right, with a dummy
# on vss at each end
PAIR_FINGERS = ["vss", "ga", "gb", "gb", "ga", "vss"]
PAIR_COLUMNS = ["vss", "da", "s", "db", "s", "da", "vss"]
# Two-finger units of a mirror, r for reference and o for output, as in
# hoist/primitives/mirror.py
MIRROR_M = "ooroo"
MIRROR_L = "ooooroooo"
MIRROR_DRAINS = {"r": "in", "o": "out"}
# Strap centre of each net, with gate heads pointing to the strap of their net
PAIR_STRAPS = {"ga": 2.0, "gb": 2.6, "da": -1.2, "db": -1.8, "s": -2.4, "vss": -3.0}
MIRROR_STRAPS = {"in": 2.0, "out": -1.2, "vss": -1.8}

# MiM units on a square pitch, centred on their capm. Groups a and b have top
# plates ta and tb and bottom plates ba and bb unless given other nets, and a
# dummy d has both plates on vss. Every top plate via3 lies over the metal3
# bottom plate as well.
MIM_NETS = {"a": ("ta", "ba"), "b": ("tb", "bb"), "d": ("vss", "vss")}
MIM_SIDE = 5.0           # capm square
MIM_PITCH = 8.0
MIM_ENCLOSURE = 0.2      # met3 plate around the capm
MIM_STRIP = 1.2          # met3 plate below the capm, holding the bottom plate vias
MIM_LINE = 0.4           # met2 and met4 lines
MIM_CUT = 0.2            # via2 and via3
MIM_BUS = 0.8
MIM_VIA_Y = -(MIM_SIDE + MIM_STRIP) / 2
# Unit x of the top plate via3 and of the bottom plate via2, by group
MIM_TOP_X = {"a": -1.5, "b": 1.5, "d": -0.5}
MIM_BOTTOM_X = {"a": -2.0, "b": 2.0, "d": 0.5}
# Met3 buses, bottom plates below the lowest row and top plates above the highest
MIM_BUS_OFFSET = 5.0     # row centre to the nearest bus centre
MIM_BUS_PITCH = 1.2


def _box(cell, name, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*L[name])).insert(
        kdb.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def _square(cell, name, x, y, size):
    _box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _label(cell, text, x, y, layer="met1"):
    cell.shapes(cell.layout().layer(*L[f"{layer}_label"])).insert(kdb.DText(text, x, y))


def finger_cell(layout, up):
    """One poly finger with its head above (up) or below the diff, at x = 0."""
    name = "finger_up" if up else "finger_down"
    cell = layout.cell(name)
    if cell:
        return cell
    cell = layout.create_cell(name)
    head = WIDTH + HEAD_GAP + HEAD / 2 if up else -HEAD_GAP - HEAD / 2
    _box(cell, "poly", -LENGTH / 2, -0.13 if up else WIDTH + 0.13, LENGTH / 2, head)
    _square(cell, "poly", 0, head, HEAD)
    _square(cell, "licon", 0, head, CUT)
    _square(cell, "li1", 0, head, HEAD)
    _square(cell, "mcon", 0, head, CUT)
    _square(cell, "met1", 0, head, PAD)
    return cell


def column_cell(layout):
    """Contacts of one source or drain column at x = 0."""
    cell = layout.cell("column")
    if cell:
        return cell
    cell = layout.create_cell("column")
    for y in (0.25, WIDTH - 0.25):
        _square(cell, "licon", 0, y, CUT)
    _box(cell, "li1", -CUT / 2, 0.17, CUT / 2, WIDTH - 0.17)
    _square(cell, "mcon", 0, WIDTH / 2, CUT)
    _square(cell, "met1", 0, WIDTH / 2, PAD)
    return cell


def _head_y(net, straps):
    return WIDTH + HEAD_GAP + HEAD / 2 if straps[net] > 0 else -HEAD_GAP - HEAD / 2


def _row(cell, fingers, columns, straps, shift, labels):
    """Draw a row; shift maps finger index to a move along x."""
    layout = cell.layout()
    finger_x = [COLUMN + LENGTH / 2 + i * PITCH + shift.get(i, 0.0)
                for i in range(len(fingers))]
    column_x = [COLUMN / 2 + i * PITCH for i in range(len(columns))]
    x1 = column_x[-1] + COLUMN / 2
    _box(cell, "diff", 0, 0, x1, WIDTH)
    _box(cell, "nsdm", -0.125, -0.125, x1 + 0.125, WIDTH + 0.125)

    # Stubs to the straps
    ends = {}
    stubs = [(x, _head_y(n, straps), n, True) for x, n in zip(finger_x, fingers)]
    stubs += [(x, WIDTH / 2, n, False) for x, n in zip(column_x, columns)]
    for x, y, net, gate in stubs:
        up = gate and straps[net] > 0
        cell.insert(kdb.DCellInstArray(
            (finger_cell(layout, up) if gate else column_cell(layout)).cell_index(),
            kdb.DTrans(x, 0)))
        strap = straps[net]
        end = strap + (PAD / 2 if strap > y else -PAD / 2)
        _box(cell, "met1", x - PAD / 2, y, x + PAD / 2, end)
        _square(cell, "via", x, strap, VIA)
        lo, hi = ends.get(net, (x, x))
        ends[net] = (min(lo, x), max(hi, x))
        if net in labels:
            _label(cell, net, x, y)
            labels.discard(net)

    # Straps
    for net, (lo, hi) in ends.items():
        _box(cell, "met2", lo - 0.2, straps[net] - STRAP / 2, hi + 0.2, straps[net] + STRAP / 2)


def _write(path, top, dbu, draw):
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    draw(cell)
    layout.write(str(path))
    return str(path)


def write_pair(path, shift=None, dbu=0.001, top="pair", skip_label=None, stray_label=None):
    """An ABBA nfet pair with a dummy at each end.

    shift: {finger index: move in um}; fingers 1 and 4 are A, 2 and 3 are B.
    skip_label: a net drawn without its label.
    stray_label: a label text placed away from every shape.
    """
    def draw(cell):
        labels = set(PAIR_STRAPS) - {skip_label}
        _row(cell, PAIR_FINGERS, PAIR_COLUMNS, PAIR_STRAPS, shift or {}, labels)
        if stray_label:
            _label(cell, stray_label, -2.0, 0.5)
    return _write(path, top, dbu, draw)


def mirror_row(units):
    """Finger gate nets and column nets of a mirror, with a dummy at each end.

    Each two-finger unit shares its drain column in the middle, and sources
    on vss lie between the units.
    """
    fingers = ["vss"] + ["in"] * (2 * len(units)) + ["vss"]
    columns = ["vss", "vss"]
    for unit in units:
        columns += [MIRROR_DRAINS[unit], "vss"]
    return fingers, columns + ["vss"]


def write_mirror(path, units=MIRROR_M, shift=None, dbu=0.001, top="mirror"):
    """An nfet mirror of two-finger units, by default 1:4 O O R O O, with end dummies.

    shift: {finger index: move in um}; the end dummies are fingers 0 and
    2 * len(units) + 1, and unit n holds fingers 2n + 1 and 2n + 2.
    The reference drain column runs up on met1 to the strap of the common gate.
    """
    def draw(cell):
        _row(cell, *mirror_row(units), MIRROR_STRAPS, shift or {}, set(MIRROR_STRAPS))
    return _write(path, top, dbu, draw)


def _mim_unit(cell, group, x, y):
    """One unit centred at (x, y) with its plate vias, and for a dummy the tie."""
    half = MIM_SIDE / 2
    _box(cell, "met3", x - half - MIM_ENCLOSURE, y - half - MIM_STRIP,
         x + half + MIM_ENCLOSURE, y + half + MIM_ENCLOSURE)
    _square(cell, "capm", x, y, MIM_SIDE)
    _square(cell, "via3", x + MIM_TOP_X[group], y, MIM_CUT)
    _square(cell, "via2", x + MIM_BOTTOM_X[group], y + MIM_VIA_Y, MIM_CUT)

    # Tie a dummy's top plate down to its bottom plate beside the capm
    if group == "d":
        tie = x + MIM_TOP_X[group]
        _square(cell, "via3", tie, y + MIM_VIA_Y, MIM_CUT)
        _box(cell, "met4", tie - MIM_LINE / 2, y + MIM_VIA_Y - MIM_LINE / 2,
             tie + MIM_LINE / 2, y + MIM_LINE / 2)


def write_mim(path, pattern=("ab", "ba"), shift=None, nets=None, dbu=0.001, top="mim",
              skip_label=None, top_labels="met4"):
    """A MiM array of groups a and b and dummies d, pattern rows top first.

    shift: {(row, column): (dx, dy) in um}, moving one unit with its plate vias.
    nets: {group: (top net, bottom net)} in place of MIM_NETS.
    skip_label: a net drawn without its label.
    top_labels: met4 puts the top plate labels on a met4 line, met3 on their buses.
    """
    shift = shift or {}
    nets = {**MIM_NETS, **(nets or {})}

    def draw(cell):
        rows, columns = len(pattern), len(pattern[0])
        for row, line in enumerate(pattern):
            for column, group in enumerate(line):
                dx, dy = shift.get((row, column), (0.0, 0.0))
                _mim_unit(cell, group, column * MIM_PITCH + dx,
                          (rows - 1 - row) * MIM_PITCH + dy)

        # Buses of the nets in use
        groups = [group for group in "dab" if any(group in line for line in pattern)]
        below = dict.fromkeys(nets[group][1] for group in groups)
        above = dict.fromkeys(nets[group][0] for group in groups if group != "d")
        highest = (rows - 1) * MIM_PITCH
        buses = {net: -MIM_BUS_OFFSET - i * MIM_BUS_PITCH for i, net in enumerate(below)}
        buses.update((net, highest + MIM_BUS_OFFSET + i * MIM_BUS_PITCH)
                     for i, net in enumerate(above))
        left = -MIM_SIDE / 2 - 0.5
        right = (columns - 1) * MIM_PITCH + MIM_SIDE / 2 + 0.5
        for y in buses.values():
            _box(cell, "met3", left, y - MIM_BUS / 2, right, y + MIM_BUS / 2)

        # Column lines, bottom plates on met2 down and top plates on met4 up
        tops = {}
        for column in range(columns):
            x = column * MIM_PITCH
            for group in "abd":
                ys = [(rows - 1 - row) * MIM_PITCH for row in range(rows)
                      if pattern[row][column] == group]
                if not ys:
                    continue
                top_net, bottom_net = nets[group]
                line, bus = x + MIM_BOTTOM_X[group], buses[bottom_net]
                _box(cell, "met2", line - MIM_LINE / 2, bus - MIM_LINE / 2,
                     line + MIM_LINE / 2, max(ys) + MIM_VIA_Y + MIM_LINE / 2)
                _square(cell, "via2", line, bus, MIM_CUT)
                if group == "d":
                    continue
                line, bus = x + MIM_TOP_X[group], buses[top_net]
                _box(cell, "met4", line - MIM_LINE / 2, min(ys) - MIM_LINE / 2,
                     line + MIM_LINE / 2, bus + MIM_LINE / 2)
                _square(cell, "via3", line, bus, MIM_CUT)
                tops.setdefault(top_net, (line, min(ys)))

        # Labels
        for net, y in buses.items():
            if net == skip_label:
                continue
            if net in tops and top_labels == "met4":
                _label(cell, net, *tops[net], layer="met4")
            else:
                _label(cell, net, left + MIM_BUS / 2, y, layer="met3")
    return _write(path, top, dbu, draw)


def write_metal_only(path):
    """Labelled met1 and li1, no diff and no poly."""
    def draw(cell):
        _box(cell, "met1", 0, 0, 2, 0.5)
        _box(cell, "li1", 0, 1, 2, 1.5)
        _label(cell, "ga", 1, 0.25)
    return _write(path, "metal_only", 0.001, draw)


def write_two_tops(path):
    """The pair beside a second, unrelated top cell."""
    def draw(cell):
        _row(cell, PAIR_FINGERS, PAIR_COLUMNS, PAIR_STRAPS, {}, set(PAIR_STRAPS))
        other = cell.layout().create_cell("other_top")
        _box(other, "met1", 0, 0, 1, 1)
    return _write(path, "pair", 0.001, draw)


def write_truncated(path, source):
    """The first half of a good GDS file."""
    data = open(source, "rb").read()
    with open(path, "wb") as f:
        f.write(data[:len(data) // 2])
    return str(path)
