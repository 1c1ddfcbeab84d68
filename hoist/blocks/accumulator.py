"""First accumulator"""

from dataclasses import dataclass

from hoist import rules as r
from hoist.blocks import ota
from hoist.cell import Box, Cell
from hoist.devices import PAD, via1
from hoist.matched import M3_PAD, VIA2_DRAWN, via2
from hoist.netlist import render
from hoist.primitives import cap_array, tgate

NAME = "accumulator"
PORTS = ("vdd", "vss", "ibias", "vin", "vdac", "vcm", "out", "phi1", "phi1_b", "phi2", "phi2_b",
         "phi1d", "phi1d_b", "phi2d", "phi2d_b", "rst", "rst_b")

# Library cells of the switches and the capacitor array. The reset switch is the long-channel tgate,
# whose junctions on a balance when hot and whose channel leaks little with the output across it.
SWITCH = "tgate_l"
RESET = "tgate_long"
CAPACITORS = "l"

# Phases in ns within a 1 us period, each high from its first to its second time
PERIOD = 1000
PHASES = {"phi1": (0, 480), "phi1d": (0, 485), "phi2": (500, 980), "phi2d": (500, 985)}

# Switches left to right in the row under the array and in the row below it, each with its cell, whether
# it is mirrored top to bottom, and the nets on its terminals. The netlist template wires the same nets.
UPPER = (
    ("xtop_sum", SWITCH, False, {"a": "top", "b": "sum", "en": "phi2", "en_b": "phi2_b"}),
    ("xtop_vcm", SWITCH, False, {"a": "vcm", "b": "top", "en": "phi1", "en_b": "phi1_b"}),
    ("xreset", RESET, True, {"a": "sum", "b": "out", "en": "rst", "en_b": "rst_b"}),
)
LOWER = (
    ("xbottom_vin", SWITCH, False, {"a": "bottom", "b": "vin", "en": "phi1d", "en_b": "phi1d_b"}),
    ("xbottom_vdac", SWITCH, False, {"a": "bottom", "b": "vdac", "en": "phi2d", "en_b": "phi2d_b"}),
)

# Spacing in nm. The rows of switches start at the given offsets from the left edge of the array's ring.
# Each phase riser drops from a via RISER inside its switch's ring, on the stub of en or en_b, so that no
# phase line runs beside the top-plate link in the channel between the top-plate switches.
CHANNEL = 2000              # array ring to the OTA, holds the vdd line and the virtual ground's link
UPPER_START = 1500
UPPER_GAP = 4000
LOWER_START = -500
LOWER_GAP = 4000
ROW_TOP_GAP = 1200          # upper ring to the array ring, holds the straps and the stubs to the buses
RAIL_CHANNEL = 2500         # between the rows, holds the vdd rail
RAIL = 500
RISER = 530
LEFT_LINE = 2000            # the bottom plate's line left of the array ring
LEFT_VSS = 1400             # the lower vss rail's line left of the lower row
STRAP = 1000
SHIELD = 800                # vss lines beside the top-plate link, in from the switch rings
BOTTOM_LINES = (1100, 2400)  # output and vcm lines below the OTA
PIN_MARGIN = 1000
RIGHT_LINES = (800, 2150)   # output and vcm lines right of the OTA
VIA2_METAL2 = VIA2_DRAWN + 2 * (r.VIA2_4A_M2_ENCLOSURE_ONE_SIDE - r.VIA2_4_M2_ENCLOSURE)  # metal 2 along x, via2.4a

# Terminal x in nm from the left of the ring of each switch, where a stub leaves the cell
TAPS = {
    ("xtop_sum", "b"): 8000,
    ("xtop_vcm", "b"): 8000,
    ("xreset", "a"): 6000,
    ("xreset", "b"): 20000,
    ("xbottom_vin", "b"): 8000,
    ("xbottom_vdac", "b"): 8000,
}


def cells():
    """Library cells that the accumulator instantiates"""
    return [ota.NAME, SWITCH, RESET, f"cap_array_{CAPACITORS}"]


def gain():
    """a1 = Cs / Cf from the drawn units of the array"""
    return cap_array.count(CAPACITORS, "a") / cap_array.count(CAPACITORS, "b")


def netlist():
    """The accumulator subcircuit alone, since its cells are netlisted or extracted apart"""
    return render("accumulator.spice.j2", name=NAME, ports=" ".join(PORTS), ota=ota.NAME, switch=SWITCH,
                  reset=RESET, capacitors=f"cap_array_{CAPACITORS}")


def label_box(cell, text):
    found = [label.box for label in cell.labels if label.text == text]
    if len(found) != 1:
        raise ValueError(f"{cell.name} has {len(found)} labels {text}")
    return found[0]


def centre_y(box):
    return (box.y0 + box.y1) // 2


@dataclass
class Frame:
    """Ring, well sides and terminal lines of a tgate in its own coordinates"""
    ring: Box
    nring_x1: int
    pring_x0: int
    lines: dict

    @classmethod
    def of(cls, cell):
        metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2
        right = label_box(cell, "en_b").x1
        bottom = label_box(cell, "vss").y0 - metal
        top = cell.bbox().y1 - r.DIFFTAP_10_NWELL_ENCLOSES_NTAP
        pring_x0 = label_box(cell, "vdd").x0 - metal
        nring_x1 = pring_x0 - r.DIFFTAP_10_NWELL_ENCLOSES_NTAP - r.PTAP_TO_NWELL_GAP
        lines = {name: label_box(cell, name) for name in ("a", "b", "en", "en_b")}
        return cls(Box(0, bottom, right, top), nring_x1, pring_x0, lines)


class Placed:
    """A switch placed in the accumulator, with its terminals in the accumulator's coordinates"""

    def __init__(self, top, name, cell, flipped, nets, left, ring_top):
        self.name, self.nets = name, nets
        self.frame = Frame.of(cell)
        ring = self.frame.ring
        y = ring_top + ring.y0 if flipped else ring_top - ring.y1
        self.use = top.place(cell, name, left, y, flipped)
        self.ring = self.use.place(ring)

    def x(self, local):
        return self.ring.x0 + local

    def line(self, terminal):
        """The terminal's metal 2 line, or its stub at the cell edge for en and en_b"""
        return self.use.place(self.frame.lines[terminal])

    def y(self, terminal):
        return centre_y(self.line(terminal))

    def terminal(self, net):
        found = [name for name, value in self.nets.items() if value == net]
        if len(found) != 1:
            raise ValueError(f"{self.name} has {len(found)} terminals on {net}")
        return found[0]

    def band(self, side, well):
        """The ring's metal 1 band on the top or bottom side over the n or p ring, as global x0, x1, y0, y1"""
        metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2
        if well == "n":
            x0, x1 = self.ring.x0, self.ring.x0 + self.frame.nring_x1
        else:
            x0, x1 = self.ring.x0 + self.frame.pring_x0, self.ring.x1
        if side == "top":
            return Box(x0 + metal, self.ring.y1 - r.TAP_BAND + metal, x1 - metal, self.ring.y1 - metal)
        return Box(x0 + metal, self.ring.y0 + metal, x1 - metal, self.ring.y0 + r.TAP_BAND - metal)


class Layout:
    """The accumulator cell with its wiring helpers"""

    def __init__(self):
        self.cell = Cell(NAME)

    def add(self, layer, x0, y0, x1, y1):
        return self.cell.add(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def vertical(self, layer, x, y0, y1, width=M3_PAD):
        """A vertical line centred at x from y0 to y1, ends included"""
        return self.add(layer, x - width // 2, y0, x + width // 2, y1)

    def horizontal(self, layer, y, x0, x1, width=M3_PAD):
        return self.add(layer, x0, y - width // 2, x1, y + width // 2)

    def via(self, x, y):
        """A via 2 with the metal 2 around it that via2.4a asks along x"""
        via2(self.cell, x, y)
        self.add("metal2", x - VIA2_METAL2 // 2, y - VIA2_DRAWN // 2, x + VIA2_METAL2 // 2, y + VIA2_DRAWN // 2)

    def riser(self, x, y0, y1):
        """A metal 3 line from a via 2 at (x, y0) to y1, a pad's half past both ends"""
        self.via(x, y0)
        return self.vertical("metal3", x, min(y0, y1) - M3_PAD // 2, max(y0, y1) + M3_PAD // 2)

    def pin(self, net, layer, box, use="signal"):
        self.cell.label(net, layer, box, PORTS.index(net) + 1, use)


def layout():
    top = Layout()
    cell = top.cell
    metal = (r.TAP_BAND - r.RING_METAL_BAND) // 2
    half = M3_PAD // 2

    # OTA at the origin
    amplifier = ota.layout()
    cell.place(amplifier, "xota", 0, 0)
    ota_box = amplifier.bbox()
    inn = label_box(amplifier, "inn")
    inp = label_box(amplifier, "inp")
    out_label = label_box(amplifier, "out")
    ibias = label_box(amplifier, "ibias")
    out_trunk = next(s.box for s in amplifier.shapes if s.layer == "metal3" and s.box.x0 == out_label.x0
                     and s.box.y0 == out_label.y0)

    # Array mirrored top to bottom left of the OTA, its virtual-ground bus level with the OTA's inn line
    array = cap_array.cap_array(CAPACITORS)
    buses = {net: label_box(array, net) for net in ("ta", "ba", "tb", "bb")}
    array_box = array.bbox()
    array_x = ota_box.x0 - CHANNEL - array_box.x1
    array_y = centre_y(inn) + centre_y(buses["tb"])
    placed_array = cell.place(array, "xcaps", array_x, array_y, flipped=True)
    ring = placed_array.place(array_box)
    bus = {net: placed_array.place(box) for net, box in buses.items()}
    bus_right = array_x + next(s.box.x1 for s in array.shapes if s.layer == "metal3" and s.box.y0 == buses["tb"].y0)
    for net in bus:
        bus[net] = Box(bus[net].x0, bus[net].y0, bus_right, bus[net].y1)

    # Rows of switches below the array
    kinds = {kind: tgate.tgate(kind.removeprefix("tgate_")) for kind in (SWITCH, RESET)}
    switches = {}
    upper_top = ring.y0 - ROW_TOP_GAP
    left = ring.x0 + UPPER_START
    for name, kind, flipped, nets in UPPER:
        switches[name] = Placed(cell, name, kinds[kind], flipped, nets, left, upper_top)
        left = switches[name].ring.x1 + UPPER_GAP
    upper_bottom = min(s.ring.y0 for s in switches.values())
    lower_top = upper_bottom - RAIL_CHANNEL
    left = ring.x0 + LOWER_START
    for name, kind, flipped, nets in LOWER:
        switches[name] = Placed(cell, name, kinds[kind], flipped, nets, left, lower_top)
        left = switches[name].ring.x1 + LOWER_GAP
    upper = [switches[name] for name, *_ in UPPER]
    lower = [switches[name] for name, *_ in LOWER]
    lower_bottom = min(s.ring.y0 for s in lower)

    # Heights of the lines below the OTA and of the pins
    out_y = ota_box.y0 - BOTTOM_LINES[0]
    vcm_y = ota_box.y0 - BOTTOM_LINES[1]
    pin_y = vcm_y - PIN_MARGIN

    # Phase risers from the stubs of en and en_b down to the pins along the bottom edge
    for switch in upper + lower:
        for terminal, x in (("en", switch.ring.x0 + RISER), ("en_b", switch.ring.x1 - RISER)):
            line = top.riser(x, switch.y(terminal), pin_y)
            net = switch.nets[terminal]
            top.pin(net, "metal3", Box(line.x0, line.y0, line.x1, line.y0 + M3_PAD))

    # Virtual ground: the bus joins the OTA's inn line, and stubs rise from the switches into the bus
    link_x = inn.x0 + VIA2_DRAWN // 2 + r.VIA2_4A_M2_ENCLOSURE_ONE_SIDE
    link = top.horizontal("metal3", centre_y(inn), bus["tb"].x1 - M3_PAD, link_x + half)
    via2(cell, link_x, centre_y(inn))
    cell.label("sum", "metal3", Box(link.x1 - M3_PAD, link.y0, link.x1, link.y1))
    for switch in (switches["xtop_sum"], switches["xreset"]):
        terminal = switch.terminal("sum")
        x = switch.x(TAPS[switch.name, terminal])
        via2(cell, x, switch.y(terminal))
        top.add("metal3", x - half, switch.y(terminal) - half, x + half, bus["tb"].y1)

    # Top plate: a metal 2 line under the virtual-ground bus up to the top-plate bus, and a link in the
    # channel from the top-plate switch's b line down to the a line of the switch to the virtual ground
    vcm_switch, sum_switch = switches["xtop_vcm"], switches["xtop_sum"]
    x = vcm_switch.x(TAPS["xtop_vcm", "b"])
    top.vertical("metal2", x, vcm_switch.line("b").y0, centre_y(bus["ta"]) + VIA2_METAL2 // 2, VIA2_METAL2)
    via2(cell, x, centre_y(bus["ta"]))
    middle = (sum_switch.ring.x1 + vcm_switch.ring.x0) // (2 * r.GRID) * r.GRID
    line = sum_switch.line("a")
    top.add("metal2", sum_switch.ring.x1, line.y0, middle + VIA2_METAL2 // 2, line.y1)
    line = vcm_switch.line("b")
    top.add("metal2", middle - VIA2_METAL2 // 2, line.y0, vcm_switch.ring.x0, line.y1)
    top.riser(middle, sum_switch.y("a"), vcm_switch.y("b"))
    via2(cell, middle, vcm_switch.y("b"))

    # Shield the link from the phase risers of the two switches with vss lines down from the array ring.
    # Magic couples lines up to 8 um apart, and the charge that phi1 puts on the top plate as it falls
    # reaches the virtual ground in phi2.
    band_y = ring.y0 + r.TAP_BAND // 2
    for x in (sum_switch.ring.x1 + SHIELD, vcm_switch.ring.x0 - SHIELD):
        via1(cell, x, band_y)
        top.riser(x, band_y, sum_switch.line("a").y0 - SHIELD)
    cell.label("top", "metal3", Box(middle - half, sum_switch.y("a") - half, middle + half,
                                    sum_switch.y("a") + half))

    # Bottom plate: the bus out to a line left of the array, down to the a lines of the lower row
    x = ring.x0 - LEFT_LINE
    top.add("metal3", x - half, bus["ba"].y0, bus["ba"].x0 + M3_PAD, bus["ba"].y1)
    first, second = lower
    a = first.line("a")
    top.vertical("metal3", x, centre_y(a) - half, bus["ba"].y1)
    top.add("metal2", x - VIA2_METAL2 // 2, a.y0, first.ring.x0, a.y1)
    via2(cell, x, centre_y(a))
    top.add("metal2", first.ring.x1, a.y0, second.ring.x0, a.y1)
    cell.label("bottom", "metal3", Box(x - half, bus["ba"].y0, x + half, bus["ba"].y0 + M3_PAD))

    # Inputs down from the b lines of the lower row
    for switch in lower:
        net = switch.nets["b"]
        line = top.riser(switch.x(TAPS[switch.name, "b"]), switch.y("b"), pin_y)
        top.pin(net, "metal3", Box(line.x0, line.y0, line.x1, line.y0 + M3_PAD))

    # Output: the feedback bus over the OTA to its output trunk, and from the trunk's foot under the OTA
    # to the reset switch
    out_x = ota_box.x1 + RIGHT_LINES[0]
    feedback = top.add("metal3", bus["bb"].x1 - M3_PAD, bus["bb"].y0, out_x + half, bus["bb"].y1)
    top.vertical("metal3", out_x, out_trunk.y1 - M3_PAD, feedback.y1)
    top.add("metal3", out_trunk.x0, out_trunk.y1 - M3_PAD, out_x, out_trunk.y1)
    top.pin("out", "metal3", Box(out_x - half, feedback.y0, out_x + half, feedback.y1))
    top.add("metal3", out_trunk.x0, out_trunk.y0, out_x, out_trunk.y0 + M3_PAD)
    top.vertical("metal3", out_x, out_y - half, out_trunk.y0 + M3_PAD)
    reset = switches["xreset"]
    reset_x = reset.x(TAPS["xreset", "b"])
    top.horizontal("metal2", out_y, reset_x - VIA2_METAL2 // 2, out_x + VIA2_METAL2 // 2, PAD)
    via2(cell, out_x, out_y)
    top.riser(reset_x, reset.y("b"), out_y)
    via2(cell, reset_x, out_y)

    # Common mode: the OTA's inp line out to the right, down, under the OTA and up to the switch
    vcm_x = ota_box.x1 + RIGHT_LINES[1]
    line_y = centre_y(inp)
    top.add("metal2", inp.x1, inp.y0, vcm_x + VIA2_METAL2 // 2, inp.y1)
    top.riser(vcm_x, line_y, vcm_y)
    via2(cell, vcm_x, vcm_y)
    a = vcm_switch.line("a")
    rise_x = vcm_switch.ring.x1 + (UPPER_GAP // 2) // r.GRID * r.GRID
    top.add("metal2", vcm_switch.ring.x1, a.y0, rise_x + VIA2_METAL2 // 2, a.y1)
    top.riser(rise_x, centre_y(a), vcm_y)
    via2(cell, rise_x, vcm_y)
    top.horizontal("metal2", vcm_y, rise_x - VIA2_METAL2 // 2, vcm_x + VIA2_METAL2 // 2, PAD)
    top.pin("vcm", "metal3", Box(vcm_x - half, vcm_y - half, vcm_x + half, vcm_y + half))

    # Bias pin on the foot of the OTA's ibias trunk
    top.pin("ibias", "metal3", Box(ibias.x0, ibias.y0, ibias.x1, ibias.y1))
    cell.add("metal3", ibias.x0, ibias.y0, ibias.x1, ibias.y1)

    # Supplies: vss straps from the upper rings to the array ring, vdd rail between the rows, vss rail below
    rail_y = (upper_bottom + lower_top) // (2 * r.GRID) * r.GRID
    vdd_x = ota_box.x0 - CHANNEL // 2
    vdd_rail = top.horizontal("metal1", rail_y, ring.x0, vdd_x + RAIL // 2, RAIL)
    vss_y = lower_bottom - RAIL_CHANNEL // 2
    vss_x = ring.x0 + LOWER_START - LEFT_VSS
    vss_rail = top.horizontal("metal1", vss_y, vss_x - RAIL // 2, lower[-1].ring.x1, RAIL)
    for switch in upper:
        band = switch.band("top", "n")
        top.add("metal1", band.x0 + STRAP, band.y0, band.x0 + 2 * STRAP, ring.y0 + metal + r.RING_METAL_BAND)
        band = switch.band("bottom", "p")
        top.add("metal1", band.x0 + STRAP, vdd_rail.y1, band.x0 + 2 * STRAP, band.y1)
    for switch in lower:
        band = switch.band("top", "p")
        top.add("metal1", band.x0 + STRAP, band.y0, band.x0 + 2 * STRAP, vdd_rail.y0)
        band = switch.band("bottom", "n")
        top.add("metal1", band.x0 + STRAP, vss_rail.y0, band.x0 + 2 * STRAP, band.y1)

    # Lower vss rail up the left to the array ring
    strap_y = ring.y0 + 2 * r.TAP_BAND
    top.add("metal1", vss_x - RAIL // 2, vss_rail.y0, vss_x + RAIL // 2, strap_y + RAIL // 2)
    top.add("metal1", vss_x - RAIL // 2, strap_y - RAIL // 2, ring.x0 + metal + r.RING_METAL_BAND, strap_y + RAIL // 2)

    # Array ring to the ring of the OTA's Miller capacitor
    cc_band = max((s.box for s in amplifier.shapes if s.layer == "metal1" and s.box.x0 == ota_box.x0 + metal),
                  key=lambda box: box.height)
    strap_y = centre_y(cc_band)
    top.add("metal1", ring.x1 - metal - r.RING_METAL_BAND, strap_y - STRAP, cc_band.x1, strap_y + STRAP)

    # vdd from the top band of the OTA's load ring down the channel to the rail
    load = next(use for use in amplifier.uses if use.name == "xload")
    load_ring = load.place(load.cell.bbox()).grown(-r.DIFFTAP_10_NWELL_ENCLOSES_NTAP)
    load_y = load_ring.y1 - r.TAP_BAND // 2
    load_x = (load_ring.x0 + load_ring.x1) // (2 * r.GRID) * r.GRID
    via1(cell, load_x, load_y)
    top.horizontal("metal2", load_y, vdd_x - PAD // 2, load_x, PAD)
    via1(cell, vdd_x, load_y)
    top.vertical("metal1", vdd_x, vdd_rail.y0, load_y, RAIL)

    top.pin("vdd", "metal1", Box(vdd_rail.x0, vdd_rail.y0, vdd_rail.x0 + RAIL, vdd_rail.y1), "power")
    top.pin("vss", "metal1", Box(vss_rail.x0, vss_rail.y0, vss_rail.x0 + RAIL, vss_rail.y1), "ground")
    return cell
