"""Guard ring test layouts"""

# Sizes are in um. Each ring is a subcell of the top cell and its device a
# subcell of the ring, so the check must read the layers recursively.
import klayout.db as kdb

L = {"tap": (65, 44), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
     "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "psdm": (94, 20),
     "nsdm": (93, 44)}
W, H = 4.0, 3.0          # ring outline
TAP_W = 0.34             # tap band width
# layer -> (inset from the outline, band width)
BANDS = {"tap": (0.0, TAP_W), "li1": (0.04, 0.26), "met1": (0.055, 0.23),
         "psdm": (-0.125, TAP_W + 0.25)}
GAP = 0.005              # one grid step
CUT = 0.17
CUT_XS = (1.0, 2.0, 3.0)  # cut centres along the bottom side


def _box(cell, name, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*L[name])).insert(kdb.DBox(x0, y0, x1, y1))


def _band(cell, name, gap=False, pinhole=False):
    """Draw a rectangular band as four overlapping sides.

    gap: split the top side with a GAP-wide slot at x = W/2.
    pinhole: leave a small hole in the left side (a loop that is not the ring).
    """
    inset, w = BANDS[name]
    x0, y0, x1, y1 = inset, inset, W - inset, H - inset
    _box(cell, name, x0, y0, x1, y0 + w)                      # bottom
    if gap:
        _box(cell, name, x0, y1 - w, W / 2 - GAP / 2, y1)     # top, left part
        _box(cell, name, W / 2 + GAP / 2, y1 - w, x1, y1)     # top, right part
    else:
        _box(cell, name, x0, y1 - w, x1, y1)                  # top
    _box(cell, name, x1 - w, y0, x1, y1)                      # right
    if pinhole:
        hx0, hx1, hy0, hy1 = x0 + 0.08, x0 + w - 0.08, 1.2, 1.3
        _box(cell, name, x0, y0, x0 + w, hy0)
        _box(cell, name, x0, hy1, x0 + w, y1)
        _box(cell, name, x0, hy0, hx0, hy1)
        _box(cell, name, hx1, hy0, x0 + w, hy1)
    else:
        _box(cell, name, x0, y0, x0 + w, y1)                  # left


def nfet_cell(layout):
    """An nfet-like device: diff crossed by poly, with nsdm."""
    cell = layout.cell("nfet") or layout.create_cell("nfet")
    if cell.is_empty():
        _box(cell, "diff", 1.5, 1.1, 2.5, 1.9)
        _box(cell, "nsdm", 1.375, 0.975, 2.625, 2.025)
        _box(cell, "poly", 1.925, 0.9, 2.075, 2.1)
    return cell


def ring_cell(layout, name, gap=None, pinhole=None, licon=True, mcon=True, device=True):
    """A p-tap guard ring W x H at the origin.

    gap / pinhole: name of the layer ('tap', 'li1', 'met1') to open / to give
    a small hole in the band.
    """
    cell = layout.create_cell(name)
    for layer in ("tap", "li1", "met1", "psdm"):
        _band(cell, layer, gap=(gap == layer), pinhole=(pinhole == layer))
    y = TAP_W / 2
    for x in CUT_XS:
        if licon:
            _box(cell, "licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        if mcon:
            _box(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    if device:
        cell.insert(kdb.DCellInstArray(nfet_cell(layout).cell_index(), kdb.DTrans()))
    return cell


def write_rings(path, rings=({},), at=None, top="ring_top", dbu=0.001,
                diff_at=None, second_top=False):
    """Write a GDS whose top cell holds one ring per dict of ring_cell options.

    at: list of (x, y) placements (default: 6 um apart along x).
    diff_at: (x, y) of an extra 0.5 um diff square drawn in the top cell.
    second_top: add a second, unrelated top cell.
    """
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    at = at or [(6.0 * i, 0.0) for i in range(len(rings))]
    for i, (opts, (x, y)) in enumerate(zip(rings, at)):
        ring = ring_cell(layout, f"ring{i}", **opts)
        cell.insert(kdb.DCellInstArray(ring.cell_index(), kdb.DTrans(x, y)))
    if diff_at:
        x, y = diff_at
        _box(cell, "diff", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if second_top:
        other = layout.create_cell("other_top")
        _box(other, "li1", 0, 0, 1, 1)
    layout.write(str(path))
    return path


def write_no_tap(path):
    """A device and some li1 but no tap at all."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("no_tap")
    cell.insert(kdb.DCellInstArray(nfet_cell(layout).cell_index(), kdb.DTrans()))
    _box(cell, "li1", 0, 0, 1, 1)
    layout.write(str(path))
    return path
