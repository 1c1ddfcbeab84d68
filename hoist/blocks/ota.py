"""Two-stage OTA"""

from hoist import rules as r
from hoist.blocks.rows import Row, gate_capacitor, stack
from hoist.cell import Box, Cell
from hoist.devices import PAD, ring, row_junctions, via1
from hoist.matched import M3_PAD, VIA2_DRAWN, via2
from hoist.netlist import render
from hoist.primitives import cap_array, diffpair, mirror

NAME = "ota"
PORTS = ("vdd", "vss", "ibias", "inp", "inn", "out")

# Library cells of the input pair and its load
PAIR = "xl"
LOAD = ("p", "s")

# Width and length in um of each plain device
BIAS_LENGTH = 2
DEVICES = {
    "diode": (4, BIAS_LENGTH),
    "tail": (12, BIAS_LENGTH),
    "sink": (48, BIAS_LENGTH),
    "bias_gate": (15, 15),
    "output": (64, 0.5),
    "replica_output": (8, 0.5),
    "replica_sink": (10, BIAS_LENGTH),
    "replica_diode": (4, 1),
    "level_sink": (4, BIAS_LENGTH),
    "level_diode": (8, 1),
    "level_source": (8, 1),
    "nulling": (12, 1),
}

# Miller capacitor of whole MiM units
CC_UNITS = 16


def cells():
    """Library cells that the OTA instantiates"""
    return [f"diffpair_{PAIR}", mirror.name(*LOAD)]


def netlist():
    """The OTA subcircuit after the library subcircuits it uses"""
    parts = [
        render("diffpair.spice.j2", name=f"diffpair_{PAIR}", **diffpair.devices(PAIR)),
        render("mirror.spice.j2", name=mirror.name(*LOAD), **mirror.devices(*LOAD)),
    ]
    side = r.MIM_UNIT / 1000
    drawn = junctions()
    sizes = {key: {"w": width, "l": DEVICES[key][1], "m": count, **drawn[key]}
             for key, (width, count) in fingers().items()}
    parts.append(render("ota.spice.j2", name=NAME, ports=" ".join(PORTS), pair=f"diffpair_{PAIR}",
                        load=mirror.name(*LOAD), size=sizes, cc_units=CC_UNITS, unit_side=side,
                        dummies=dummies()))
    return "".join(parts)


# Finger rows, each finger a device key or None for a dummy. The replica
# sink and the nulling nfet have odd numbers of fingers, so the dummy at the
# end of each of their rows has a drain on one side, and the netlist lists
# every dummy.
BIAS_FINGER = 2000
ROWS = {
    "bias": [
        Row(BIAS_FINGER, 2000, (None, *"sssss", *"kkkkkk", "b", "b", *"kkkkkk", None), "drain",
            {key: "ibias" for key in "skb"}, {"s": "replica", "k": "out", "b": "ibias"}, "vss"),
        Row(BIAS_FINGER, 2000, (None, *"kkkkkk", *"tttttt", "q", "q", *"kkkkkk", None), "source",
            {key: "ibias" for key in "ktq"}, {"k": "out", "t": "tail", "q": "level"}, "vss"),
    ],
    "output": [
        Row(4000, 500, (None, "r", "r", *"o" * 16, None), "source",
            {"r": "replica", "o": "n1"}, {"r": "replica", "o": "out"}, "vdd"),
        Row(4000, 1000, (None, "p", "p", "g", "g", None), "source",
            {"p": "level", "g": "level"}, {"p": "level", "g": "gate"}, "vdd"),
    ],
    "nulling": [
        Row(2000, 1000, (None, "r", "r", None), "source", {"r": "gate"}, {"r": "gate"}, "replica"),
        Row(4000, 1000, (None, *"zzz", None), "source", {"z": "gate"}, {"z": "n1"}, "nz"),
    ],
}
STACK_KINDS = {"bias": "n", "output": "p", "nulling": "n"}

# Device of each finger key in each stack, and the gate capacitor's fingers
KEYS = {
    "bias": {"s": "replica_sink", "k": "sink", "b": "diode", "t": "tail", "q": "level_sink"},
    "output": {"r": "replica_output", "o": "output", "p": "level_diode", "g": "level_source"},
    "nulling": {"r": "replica_diode", "z": "nulling"},
}
GATE_FINGERS = 3
CC_COLUMNS = 4

# Gaps between blocks, between two n-wells and around a trunk, and the trunk pitch
GAP = 1000
WELL_GAP = 1400
CHANNEL = 1400
TRACK = M3_PAD + r.M3_2_SPACING
STUB_END = VIA2_DRAWN // 2 + r.VIA2_4A_M2_ENCLOSURE_ONE_SIDE
TRUNK_LEAST = -(-r.M3_6_AREA // M3_PAD)
RAILS = {"n": ("vss", "nfet_01v8"), "p": ("vdd", "pfet_01v8")}


def fingers():
    """Finger width in um and finger count of each plain device as drawn

    The netlist gives each device its drawn finger width with m for the count,
    because the kit's models are binned by width and a device of the whole
    width falls in another bin than its fingers.
    """
    found = {}
    for name, rows in ROWS.items():
        for row in rows:
            for key in set(row.gates) - {None}:
                device = KEYS[name][key]
                width, count = found.get(device, (row.width / 1000, 0))
                if width != row.width / 1000:
                    raise ValueError(f"{device} is drawn with fingers of two widths")
                found[device] = (width, count + row.gates.count(key))
    found["bias_gate"] = (DEVICES["bias_gate"][0] / GATE_FINGERS, GATE_FINGERS)
    for device, (width, count) in found.items():
        if abs(width * count - DEVICES[device][0]) > 1e-9:
            raise ValueError(f"{device} is drawn {width * count} um wide, not {DEVICES[device][0]} um")
    return found


def junctions():
    """Drain and source areas and perimeters of each plain device for one of its m fingers

    ngspice multiplies them by m, so each is the device's drawn total over its
    fingers. A finger of a matched row lies between two gates, and the gate
    capacitor's row ends in a source and a drain of its own.
    """
    totals = {}
    for name, rows in ROWS.items():
        rail = RAILS[STACK_KINDS[name]][0]
        for row in rows:
            for key, finger in zip(row.gates, row.fingers(rail)):
                if key is not None:
                    totals.setdefault(KEYS[name][key], []).append(finger)
    totals["bias_gate"] = row_junctions(*gate_finger(), GATE_FINGERS)
    return {device: {name: round(sum(finger[name] for finger in listed) / len(listed), 6)
                     for name in ("ad", "as", "pd", "ps")}
            for device, listed in totals.items()}


def dummies():
    """Terminals and size of every dummy finger of the drawn rows, for the netlist"""
    found = []
    for name, rows in ROWS.items():
        rail, model = RAILS[STACK_KINDS[name]]
        for row in rows:
            for key, finger in zip(row.gates, row.fingers(rail)):
                if key is None:
                    found.append({**finger, "body": rail, "model": model,
                                  "w": row.width / 1000, "l": row.length / 1000})
    return found


def miller_cap(units):
    """Cc of whole MiM units in rows between dummy columns, with both buses below

    The bus of the bottom plates lies nearest the units, the bus of the top
    plates below it, so that the top plates' metal 4 lines pass over the first.
    """
    if units % CC_COLUMNS:
        raise ValueError(f"Cc of {units} units does not fill rows of {CC_COLUMNS}")
    rows = units // CC_COLUMNS
    columns = CC_COLUMNS + 2
    cell = Cell("cc")
    for row in range(rows):
        for column in range(columns):
            group = "d" if column in (0, columns - 1) else "a"
            cap_array.unit(cell, group, column * cap_array.PITCH_X, row * cap_array.PITCH_Y)

    # Buses below the array, clear of the top plates by capm.11
    left = -r.CAPM_3_M3_ENCLOSURE
    right = (columns - 1) * cap_array.PITCH_X + cap_array.SIDE + r.CAPM_3_M3_ENCLOSURE
    top = -cap_array.BUS_CLEARANCE
    buses = {"out": cell.add("metal3", left, top - cap_array.BUS, right, top)}
    top -= cap_array.BUS + cap_array.BUS_GAP
    buses["nz"] = cell.add("metal3", left, top - cap_array.BUS, right, top)

    # Guard ring on vss
    outline = cell.bbox().grown(r.RING_CLEARANCE + r.TAP_BAND)
    band = ring(cell, "ptap", outline)
    tie = (band.y0 + band.y1) // 2

    # Bottom plates down on metal 2, top plates down on metal 4, dummies to the ring
    highest = (rows - 1) * cap_array.PITCH_Y
    for column in range(columns):
        x = column * cap_array.PITCH_X
        if column in (0, columns - 1):
            cap_array.dummy_line(cell, x + cap_array.BOTTOM_X["d"], tie, highest)
            continue
        cap_array.bottom_line(cell, x + cap_array.BOTTOM_X["a"], buses["out"], highest)
        contact = highest + cap_array.CENTRE + cap_array.TOP_CONTACT // 2 + cap_array.CONTACT_COVER
        cap_array.top_line(cell, x + cap_array.TOP_X["a"], buses["nz"], contact)
    return cell, outline, band, buses


def gate_finger():
    """Finger width and length in nm of the gate capacitor"""
    width, length = DEVICES["bias_gate"]
    return round(width * 1000) // GATE_FINGERS, round(length * 1000)


def stacks():
    """The drawn rows in their rings, and the gate capacitor on the bias line"""
    found = {name: stack(f"{NAME}_{name}", STACK_KINDS[name], rows) for name, rows in ROWS.items()}
    found["gate"] = gate_capacitor(f"{NAME}_gate", *gate_finger(), GATE_FINGERS, "ibias")
    return found


class Placed:
    """A block pasted into the OTA at an offset"""

    def __init__(self, top, block, dx, dy):
        top.cell.paste(block.cell, dx, dy)
        self.outline = block.outline.moved(dx, dy)
        self.band = block.band.moved(dx, dy)
        self.box = block.cell.bbox().moved(dx, dy)
        self.lines = [{net: y + dy for net, y in lines.items()} for lines in block.lines]

    def line(self, net, row=None):
        """Height of a net's line, in the given row or the only row that has it"""
        rows = [lines for lines in self.lines if net in lines] if row is None else [self.lines[row]]
        if len(rows) != 1 or net not in rows[0]:
            raise ValueError(f"no single line of {net}")
        return rows[0][net]


class Layout:
    """The OTA cell with the trunks that join its blocks"""

    def __init__(self):
        self.cell = Cell(NAME)

    def stub(self, y, x0, x1):
        """A metal 2 line from x0 to x1 that holds a via 2 at x1"""
        end = x1 + STUB_END if x1 > x0 else x1 - STUB_END
        self.cell.add("metal2", min(x0, end), y - PAD // 2, max(x0, end), y + PAD // 2)

    def trunk(self, net, x, ends, reach=(), label=False, port=0, use="signal"):
        """A metal 3 trunk at x with a via 2 onto each (y, line x0, line x1)

        A line that does not reach x gets a metal 2 stub from its nearer end.
        The trunk also runs to each height in reach, where metal 3 meets it.
        """
        for y, x0, x1 in ends:
            if x < x0:
                self.stub(y, x0, x)
            elif x > x1:
                self.stub(y, x1, x)
            via2(self.cell, x, y)
        heights = [y for y, _, _ in ends] + list(reach)
        low, high = min(heights) - M3_PAD // 2, max(heights) + M3_PAD // 2
        short = -(-max(0, TRUNK_LEAST - (high - low)) // (2 * r.GRID)) * r.GRID
        box = self.cell.add("metal3", x - M3_PAD // 2, low - short, x + M3_PAD // 2, high + short)
        if label:
            self.cell.label(net, "metal3", Box(box.x0, box.y0, box.x1, box.y0 + M3_PAD), port, use)
        return box


def midpoint(low, high):
    """Middle of two heights, on the grid"""
    return (low + high) // (2 * r.GRID) * r.GRID


def ends(block, net, row=None):
    """A block's line of net as (y, x0, x1)"""
    return block.line(net, row), block.outline.x0, block.outline.x1


def layout():
    top = Layout()
    cell = top.cell
    blocks = stacks()
    metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2

    # Input pair at the origin, its load above it on the same axis
    pair = diffpair.diffpair(PAIR)
    pair_box = pair.bbox()
    axis = (pair_box.x0 + pair_box.x1) // 2
    load = mirror.mirror(*LOAD)
    load_box = load.bbox()
    load_x = axis - (load_box.x0 + load_box.x1) // 2
    load_y = pair_box.y1 + GAP - load_box.y0
    cell.place(pair, "xpair", 0, 0)
    cell.place(load, "xload", load_x, load_y)
    load_box = load_box.moved(load_x, load_y)
    load_lines = {label.text: (label.box.y0 + label.box.y1) // 2 + load_y for label in load.labels}
    load_ring = Box(load_box.x0 + r.DIFFTAP_10_NWELL_ENCLOSES_NTAP, load_box.y0 + r.DIFFTAP_10_NWELL_ENCLOSES_NTAP,
                    load_box.x1 - r.DIFFTAP_10_NWELL_ENCLOSES_NTAP, load_box.y1 - r.DIFFTAP_10_NWELL_ENCLOSES_NTAP)
    rows = diffpair.stacked(PAIR)
    pair_lines = [{net: y + dy for net, y in row.lines.items()} for row, dy in rows]
    pair_source = next(label.box for label in pair.labels if label.text == "s")

    # Second stage and its replica right of the load
    box = blocks["output"].cell.bbox()
    output = Placed(top, blocks["output"], load_box.x1 + WELL_GAP - box.x0, load_box.y0 - box.y0)

    # Nulling nfet and replica diode right of the pair, level with its top
    box = blocks["nulling"].cell.bbox()
    nulling = Placed(top, blocks["nulling"], pair_box.x1 + CHANNEL - box.x0, pair_box.y1 - box.y1)

    # Bias rows and the gate capacitor below the pair
    box = blocks["bias"].cell.bbox()
    bias = Placed(top, blocks["bias"], axis - (box.x0 + box.x1) // 2, pair_box.y0 - GAP - box.y1)
    box = blocks["gate"].cell.bbox()
    gate = Placed(top, blocks["gate"], axis - (box.x0 + box.x1) // 2, bias.box.y0 - GAP - box.y1)

    # Miller capacitor above everything
    cc, cc_outline, _, cc_buses = miller_cap(CC_UNITS)
    box = cc.bbox()
    cc_x = axis - (box.x0 + box.x1) // 2
    cc_y = max(load_box.y1, output.box.y1) + GAP - box.y0
    cell.paste(cc, cc_x, cc_y)
    cc_outline = cc_outline.moved(cc_x, cc_y)
    cc_buses = {net: bus.moved(cc_x, cc_y) for net, bus in cc_buses.items()}

    # First stage, d1 and n1 symmetric about the axis
    d1_x = load_box.x0 - WELL_GAP // 2
    n1_x = 2 * axis - d1_x
    high = pair_lines[-1]
    top.trunk("d1", d1_x, [(high["da"], pair_box.x0, pair_box.x1),
                           (load_lines["in"], load_ring.x0, load_ring.x1)], label=True)
    top.trunk("n1", n1_x, [(high["db"], pair_box.x0, pair_box.x1),
                           (load_lines["out"], load_ring.x0, load_ring.x1),
                           ends(output, "n1")], label=True)

    # n1 on to the nulling nfet from the nearest row of the pair
    x = pair_box.x1 + CHANNEL // 2
    target = nulling.line("n1")
    nearest = min(pair_lines, key=lambda lines: abs(lines["db"] - target))
    top.trunk("n1", x, [(nearest["db"], pair_box.x0, pair_box.x1), ends(nulling, "n1")])

    # Trunks right of the blocks
    right = max(output.outline.x1, nulling.outline.x1, cc_outline.x1) + CHANNEL
    tracks = {net: right + index * TRACK for index, net in enumerate(("gate", "nz", "replica", "level", "out"))}
    top.trunk("gate", tracks["gate"], [ends(output, "gate"), ends(nulling, "gate", 0),
                                       ends(nulling, "gate", 1)], label=True)
    top.trunk("replica", tracks["replica"], [ends(output, "replica"), ends(nulling, "replica"),
                                             ends(bias, "replica")], label=True)
    top.trunk("level", tracks["level"], [ends(output, "level"), ends(bias, "level")], label=True)

    # Cc's buses out to their trunks
    for net in ("nz", "out"):
        bus = cc_buses[net]
        cell.add("metal3", bus.x1 - M3_PAD, bus.y0, tracks[net] + M3_PAD // 2, bus.y1)
    top.trunk("nz", tracks["nz"], [ends(nulling, "nz")], reach=[cap_array.centre(cc_buses["nz"])], label=True)
    top.trunk("out", tracks["out"], [ends(output, "out"), ends(bias, "out", 0), ends(bias, "out", 1)],
              reach=[cap_array.centre(cc_buses["out"])], label=True, port=PORTS.index("out") + 1)

    # Tail from the pair's source strap down to the bias row
    source_y = (pair_source.y0 + pair_source.y1) // 2
    source_x = pair_source.x0 + PAD // 2
    via1(cell, source_x, source_y)
    tail_x = pair_box.x0 - CHANNEL // 2
    top.trunk("tail", tail_x, [(source_y, source_x, source_x), ends(bias, "tail")], label=True)

    # Bias line on the left, with the ibias port
    ibias_x = min(bias.outline.x0, gate.outline.x0) - CHANNEL // 2
    top.trunk("ibias", ibias_x, [ends(bias, "ibias", 0), ends(bias, "ibias", 1), ends(gate, "ibias")],
              label=True, port=PORTS.index("ibias") + 1)

    # Inputs out to the sides on the lowest row's gate lines
    low = pair_lines[0]
    cell_left = ibias_x - CHANNEL // 2
    cell_right = tracks["out"] + CHANNEL // 2
    for net, line, x0, x1, edge in (("inn", "ga", cell_left, pair_box.x0, cell_left),
                                    ("inp", "gb", pair_box.x1, cell_right, cell_right - PAD)):
        y = low[line]
        cell.add("metal2", x0, y - PAD // 2, x1, y + PAD // 2)
        cell.label(net, "metal2", Box(edge, y - PAD // 2, edge + PAD, y + PAD // 2), PORTS.index(net) + 1)

    # Rings joined on metal 1, vss below and beside the pair and up to Cc, and vdd across the
    # wells along the load's top band, above the end of the n1 trunk
    width = 1000
    inset = r.TAP_BAND - metal
    x = midpoint(pair_box.x0, d1_x)
    middle = midpoint(nulling.outline.y0, nulling.outline.y1)
    straps = [
        (axis - width // 2, bias.outline.y1 - inset, axis + width // 2, pair_box.y0 + inset),
        (axis - width // 2, gate.outline.y1 - inset, axis + width // 2, bias.outline.y0 + inset),
        (pair_box.x1 - inset, middle - width // 2, nulling.outline.x0 + inset, middle + width // 2),
        (x - width // 2, pair_box.y1 - inset, x + width // 2, cc_outline.y0 + inset),
        (load_ring.x1 - inset, load_ring.y1 - inset, output.outline.x0 + inset, load_ring.y1 - metal),
    ]
    for strap in straps:
        cell.add("metal1", *strap)

    # Supply ports on the ring metal
    for net, band, use in (("vdd", output.band, "power"), ("vss", bias.band, "ground")):
        cell.label(net, "metal1", Box(band.x0, band.y0, band.x0 + band.height, band.y1),
                   PORTS.index(net) + 1, use)
    return cell
