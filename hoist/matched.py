"""Matched finger rows"""

from dataclasses import dataclass, field

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import LAYERS, PAD, contact_column, gate_positions, junctions, via1

BAR_HEIGHT = r.GATE_BAR_HEIGHT
VIA2_DRAWN = r.VIA2_1A_SIZE + 2 * r.VIA2_4_M2_ENCLOSURE
M3_PAD = r.VIA2_1A_SIZE + 2 * r.M3_4_VIA2_ENCLOSURE


@dataclass
class MatchedRow:
    """A drawn row with its wiring in local coordinates"""
    cell: Cell
    source: Box
    lines: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)
    centers: list = field(default_factory=list)


def column_nets(gates, drains, source, first):
    """Net of every contact column of a row whose inner columns alternate source and drain

    gates holds a device key for each finger and None for a dummy. first is
    "source" or "drain", the role of the column right of the first dummy.
    """
    columns = [source]
    role = first
    for left, right in zip(gates, gates[1:]):
        if role == "source":
            columns.append(source)
        else:
            owners = {key for key in (left, right) if key is not None}
            if len(owners) != 1:
                raise ValueError(f"a drain column lies between fingers {left} and {right}")
            columns.append(drains[owners.pop()])
        role = "drain" if role == "source" else "source"
    columns.append(source)
    return columns


def finger_nets(gates, columns, gate_nets, source, rail, width, length):
    """Drain, gate and source nets of every finger and its junctions in the row, with a dummy's gate on the rail"""
    listed = []
    drain_left = [columns[i + 1] == source for i in range(len(gates))]
    for i, (key, values) in enumerate(zip(gates, junctions(width, length, drain_left))):
        left, right = columns[i], columns[i + 1]
        drain, own_source = (left, right) if drain_left[i] else (right, left)
        listed.append({"drain": drain, "gate": gate_nets[key] if key else rail, "source": own_source, **values})
    return listed


def tie_dummies(cell, row, outline, dy=0):
    """Local interconnect from each dummy's poly contact to the middle of the ring band"""
    left, right = row.ties
    middle = r.TAP_BAND // 2
    cell.add("locali", outline.x0 + middle, left.y0 + dy,
             left.x1 + r.LI_5_LICON_ENCLOSURE_ONE_SIDE, left.y1 + dy)
    cell.add("locali", right.x0 - r.LI_5_LICON_ENCLOSURE_ONE_SIDE, right.y0 + dy,
             outline.x1 - middle, right.y1 + dy)


def via2(cell, center_x, center_y):
    """A via 2 on a metal 2 line at least a via pad tall, under a metal 3 strap"""
    cut = VIA2_DRAWN // 2
    cell.add("via2", center_x - cut, center_y - cut, center_x + cut, center_y + cut)


def poly_bar(cell, x0, x1, y0):
    """A poly bar with a full-length poly contact under local interconnect"""
    cell.add("polysilicon", x0, y0, x1, y0 + BAR_HEIGHT)
    contact = Box(x0 + r.LICON_8A_POLY_ENCLOSURE_ONE_SIDE, y0 + r.LICON_8_POLY_ENCLOSURE,
                  x1 - r.LICON_8A_POLY_ENCLOSURE_ONE_SIDE, y0 + BAR_HEIGHT - r.LICON_8_POLY_ENCLOSURE)
    cell.add("pc", contact.x0, contact.y0, contact.x1, contact.y1)
    cell.add("locali", contact.x0 - r.LI_5_LICON_ENCLOSURE_ONE_SIDE, contact.y0,
             contact.x1 + r.LI_5_LICON_ENCLOSURE_ONE_SIDE, contact.y1)
    return contact


def mcon(cell, center_x, contact):
    """An mcon on a bar's local interconnect"""
    half = r.CT_1_SIZE // 2
    cell.add("viali", center_x - half, contact.y0, center_x - half + r.CT_1_SIZE, contact.y1)


def matched_row(kind, width, length, gates, columns, gate_nets):
    """One diffusion row of matched fingers with dummies at both ends

    The fingers of the device whose gate comes first join a poly bar above
    the row, those of a second gate net a bar below it. Sources go down to
    a metal 1 bar, drains up to one metal 2 line each, and gates that are
    not tied to a drain get a metal 2 line at their bar.
    """
    layers = LAYERS[kind]
    if length < r.LICON_1_SIZE + 2 * r.LICON_8A_POLY_ENCLOSURE_ONE_SIDE:
        raise ValueError(f"a matched row needs fingers long enough to hold a poly contact, not {length} nm")
    cell = Cell(f"{kind}_matched_row")
    fingers, right = gate_positions(length, len(gates))
    x_columns = [r.CONTACT_SIDE_ENCLOSURE] + [x + length + r.GATE_TO_CONTACT for x in fingers]
    centers = [x + r.LICON_1_SIZE // 2 for x in x_columns]
    source = columns[0]
    if len(columns) != len(gates) + 1:
        raise ValueError("a row needs one more column than fingers")
    if gates[0] is not None or gates[-1] is not None:
        raise ValueError("a matched row starts and ends with a dummy")

    # Gate nets in bar order
    order = []
    for key in gates:
        if key is not None and gate_nets[key] not in order:
            order.append(gate_nets[key])
    if len(order) > 2:
        raise ValueError("a matched row holds at most two gate nets")
    inner = [i for i, key in enumerate(gates) if key is not None and gate_nets[key] == order[-1]]
    if len(order) == 2 and inner != list(range(inner[0], inner[-1] + 1)):
        raise ValueError("the fingers of the second gate net must sit side by side")
    drains = [net for net in dict.fromkeys(columns) if net != source]
    if len(order) == 2 and order[1] in drains:
        raise ValueError(f"the gate {order[1]} below the row cannot be tied to a drain")

    # Diffusion and source and drain contacts
    cell.add(layers["diff"], 0, 0, right, width)
    for x in x_columns:
        contact_column(cell, layers["contact"], x, r.CONTACT_SIDE_ENCLOSURE,
                       width - r.CONTACT_SIDE_ENCLOSURE)

    # Bars above and below the diffusion
    above_y0 = width + r.MATCHED_BAR_GAP
    below_y0 = -r.MATCHED_BAR_GAP - BAR_HEIGHT
    bars = {}
    for net, y0 in zip(order, (above_y0, below_y0)):
        members = [i for i, key in enumerate(gates) if key is not None and gate_nets[key] == net]
        bars[net] = poly_bar(cell, fingers[members[0]], fingers[members[-1]] + length, y0)

    # Fingers run from their bar to an endcap on the far side
    for x, key in zip(fingers, gates):
        if key is None:
            continue
        if gate_nets[key] == order[0]:
            cell.add("polysilicon", x, -r.POLY_8_ENDCAP, x + length, above_y0)
        else:
            cell.add("polysilicon", x, below_y0 + BAR_HEIGHT, x + length, width + r.POLY_8_ENDCAP)

    # Dummy gates tied through a poly contact below the row
    ties = []
    for i in (0, len(gates) - 1):
        x = fingers[i]
        contact_y1 = -r.DUMMY_TIE_GAP
        contact_y0 = contact_y1 - r.LICON_1_SIZE
        cell.add("polysilicon", x, contact_y0 - r.LICON_8_POLY_ENCLOSURE, x + length,
                 width + r.POLY_8_ENDCAP)
        middle = x + length // 2
        contact = Box(middle - r.LICON_1_SIZE // 2, contact_y0, middle + r.LICON_1_SIZE // 2, contact_y1)
        cell.add("pc", contact.x0, contact.y0, contact.x1, contact.y1)
        ties.append(contact)

    # Metal 2 lines above the row, gate line first
    lines = {}
    line_y = width + r.MATCHED_BAR_GAP + BAR_HEIGHT // 2
    first = order[0]
    if first not in drains:
        lines[first] = line_y
    else:
        line_y -= PAD + r.M2_2_SPACING
    for net in drains:
        line_y += PAD + r.M2_2_SPACING
        lines[net] = line_y
    if len(order) == 2:
        lines[order[1]] = below_y0 + BAR_HEIGHT // 2
        source_y1 = lines[order[1]] - PAD // 2 - r.M1_2_SPACING
    else:
        source_y1 = -r.TERMINAL_BAR_GAP
    source_y0 = source_y1 - r.SOURCE_BAR_HEIGHT

    # Source straps and bar
    metal_half = r.LICON_1_SIZE // 2 + r.M1_4_MCON_ENCLOSURE
    source_centers = [c for c, net in zip(centers, columns) if net == source]
    for c in source_centers:
        cell.add("metal1", c - metal_half, source_y0, c + metal_half, width)
    source_bar = cell.add("metal1", source_centers[0] - metal_half, source_y0,
                          source_centers[-1] + metal_half, source_y1)

    # Drain straps up to their line
    for c, net in zip(centers, columns):
        if net == source:
            continue
        y = lines[net]
        cell.add("metal1", c - metal_half, 0, c + metal_half, y + PAD // 2)
        via1(cell, c, y)
        if net in bars:
            mcon(cell, c, bars[net])

    # Gate lines reached at a free column under or over their bar
    for net, contact in bars.items():
        if net in drains:
            continue
        above = net == order[0]
        free = [c for c, net_c in zip(centers, columns)
                if (net_c == source) == above and contact.x0 < c < contact.x1]
        if not free:
            raise ValueError(f"no free column under the bar of {net} for its contact")
        c = free[len(free) // 2]
        y = lines[net]
        mcon(cell, c, contact)
        via1(cell, c, y)

    # Metal 2 lines across the row
    for net, y in lines.items():
        cell.add("metal2", 0, y - PAD // 2, right, y + PAD // 2)
    return MatchedRow(cell, source_bar, lines, ties, centers)
