"""Common-centroid differential pair"""

from hoist import rules as r
from hoist.cell import Box, Cell
from hoist.devices import PAD, ring
from hoist.matched import M3_PAD, column_nets, finger_nets, matched_row, tie_dummies, via2

# Fingers a position, rows, finger width and length in nm
SIZES = {
    "s": (1, 1, 5000, 2000),
    "m": (2, 1, 5000, 2000),
    "l": (2, 2, 5000, 2000),
    "xl": (4, 3, 5000, 2000),
}
PATTERNS = ("abba", "baab", "abba")
GATES = {"a": "ga", "b": "gb"}
DRAINS = {"a": "da", "b": "db"}
PORTS = ("da", "db", "ga", "gb", "s", "vss")
ROW_SPACING = 400
JOIN_PITCH = M3_PAD + r.M3_2_SPACING


def rows(size):
    """Finger keys and column nets of every row"""
    per_position, count, _, _ = SIZES[size]
    first = "drain" if per_position == 1 else "source"
    found = []
    for pattern in PATTERNS[:count]:
        gates = [None] + [key for key in pattern for _ in range(per_position)] + [None]
        found.append((gates, column_nets(gates, DRAINS, "s", first)))
    return found


def fingers(size):
    """Every finger as drain, gate and source nets with its junctions, dummies included"""
    _, _, width, length = SIZES[size]
    return [finger for gates, columns in rows(size)
            for finger in finger_nets(gates, columns, GATES, "s", "vss", width, length)]


def devices(size):
    """Values for the netlist template"""
    _, _, width, length = SIZES[size]
    return {"fingers": fingers(size), "width": width / 1000, "length": length / 1000}


def stacked(size):
    """Every matched row with its height in the cell, the lowest first"""
    _, _, width, length = SIZES[size]
    drawn = []
    y = 0
    for gates, columns in rows(size):
        row = matched_row("n", width, length, gates, columns, GATES)
        box = row.cell.bbox()
        dy = y - box.y0
        drawn.append((row, dy))
        y = box.y1 + dy + ROW_SPACING
    return drawn


def diffpair(size):
    _, count, _, _ = SIZES[size]
    cell = Cell(f"diffpair_{size}")

    # Rows stacked upwards
    drawn = stacked(size)
    for row, dy in drawn:
        cell.paste(row.cell, 0, dy)
    inner = cell.bbox()

    # Guard ring, wider at the sides where the rows join on metal 3
    side = 3 * JOIN_PITCH if count > 1 else 0
    margin = r.RING_CLEARANCE + r.TAP_BAND
    outline = Box(inner.x0 - margin - side, inner.y0 - margin, inner.x1 + margin + side, inner.y1 + margin)
    vss = ring(cell, "ptap", outline)

    # Dummy gates to the ring
    for row, dy in drawn:
        tie_dummies(cell, row, outline, dy)

    # Metal 2 lines across the cell
    for row, dy in drawn:
        for net, line_y in row.lines.items():
            cell.add("metal2", outline.x0, line_y + dy - PAD // 2, outline.x1, line_y + dy + PAD // 2)

    # Rows joined at the sides
    if count > 1:
        join(cell, drawn, inner)

    # Ports on the first row's lines and source bar
    row, dy = drawn[0]
    for port, net in enumerate(PORTS[:4], start=1):
        line_y = row.lines[net] + dy
        cell.label(net, "metal2", Box(outline.x0, line_y - PAD // 2, outline.x0 + PAD, line_y + PAD // 2),
                   port=port)
    source = row.source.moved(0, dy)
    cell.label("s", "metal1", Box(source.x0, source.y0, source.x0 + PAD, source.y1), port=5)
    cell.label("vss", "metal1", Box(vss.x0, vss.y0, vss.x0 + vss.height, vss.y1), port=6, use="ground")
    return cell


def join(cell, drawn, inner):
    """Metal 3 straps that join the rows' lines, and a metal 1 strap for the sources"""
    straps = {
        "da": inner.x0 - r.RING_CLEARANCE - M3_PAD,
        "ga": inner.x0 - r.RING_CLEARANCE - JOIN_PITCH - M3_PAD,
        "db": inner.x1 + r.RING_CLEARANCE,
        "gb": inner.x1 + r.RING_CLEARANCE + JOIN_PITCH,
    }
    for net, x0 in straps.items():
        ys = [row.lines[net] + dy for row, dy in drawn]
        cell.add("metal3", x0, min(ys) - M3_PAD // 2, x0 + M3_PAD, max(ys) + M3_PAD // 2)
        for line_y in ys:
            via2(cell, x0 + M3_PAD // 2, line_y)

    # Source bars out to a strap left of the rows
    x1 = inner.x0 - r.RING_CLEARANCE
    x0 = x1 - r.SOURCE_BAR_HEIGHT
    bars = [row.source.moved(0, dy) for row, dy in drawn]
    for bar in bars:
        cell.add("metal1", x0, bar.y0, bar.x0 + PAD, bar.y1)
    cell.add("metal1", x0, bars[0].y0, x1, bars[-1].y1)
