"""Guard ring check"""

import sys

import klayout.db as kdb

from hoist.checks.gds import load

TAP, DIFF, POLY = (65, 44), (65, 20), (66, 20)
LOOPS = {"li1": (67, 20), "met1": (68, 20)}
CUTS = {"licon": (66, 44), "mcon": (67, 44)}
DEVICES = {"diff": DIFF, "poly": POLY}


def _region(layout, cell, lp):
    """All shapes of layer lp under cell, flattened and merged."""
    index = layout.find_layer(kdb.LayerInfo(*lp))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _hole(poly, n):
    return kdb.Region(kdb.Polygon(list(poly.each_point_hole(n))))


def _encloses(poly, opening):
    """True if one of poly's holes contains the whole opening region."""
    return any((opening - _hole(poly, n)).is_empty() for n in range(poly.holes()))


def inspect(path):
    """Return (name, messages, progress); progress is None if the file did not load."""
    try:
        layout, top = load(path)
    except ValueError as err:
        return path, [str(err)], None
    dbu = layout.dbu

    def at(poly):
        c = poly.bbox().center()
        return f"({c.x * dbu:.3f}, {c.y * dbu:.3f})"

    tap = _region(layout, top, TAP)
    if tap.is_empty():
        return top.name, [f"no guard ring: tap layer {TAP[0]}/{TAP[1]} is empty"], None
    loops = {name: _region(layout, top, lp) for name, lp in LOOPS.items()}
    cuts = {name: _region(layout, top, lp) for name, lp in CUTS.items()}
    messages, closed, openings = [], 0, kdb.Region()
    for ring in tap.each():
        if ring.holes() != 1:
            what = "not a closed loop" if ring.holes() == 0 else (
                f"not a single closed loop ({ring.holes()} openings)")
            messages.append(f"tap {TAP[0]}/{TAP[1]} at {at(ring)} is {what}")
            continue
        band, opening = kdb.Region(ring), _hole(ring, 0)
        openings += opening
        faults = [f"{name} is not a closed loop on the ring at {at(ring)}"
                  for name, layer in loops.items()
                  if not any(_encloses(p, opening) for p in (layer & band).merged().each())]
        faults += [f"ring at {at(ring)} has no {name} cut on it"
                   for name, layer in cuts.items() if layer.inside(band).is_empty()]
        messages += faults
        closed += not faults
    inside = 0
    for name, lp in DEVICES.items():
        shapes = _region(layout, top, lp)
        inside += shapes.inside(openings).count()
        messages += [f"device shape on {name} {lp[0]}/{lp[1]} at {at(p)} "
                     "lies outside every guard ring" for p in shapes.not_inside(openings).each()]
    plural = "" if closed == 1 else "s"
    return top.name, messages, f"{closed} ring{plural} closed, {inside} device shapes inside"


def check_file(path):
    """Failure messages for one GDS file, each 'CELL: MESSAGE'; empty when clean."""
    name, messages, _ = inspect(path)
    return [f"{name}: {m}" for m in messages]


def main(argv):
    if not argv:
        print("usage: python3 -m hoist.checks.ring FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        name, messages, progress = inspect(path)
        if progress is not None:
            print(f"ring check: {name}: {progress}")
        for m in messages:
            print(f"ring check: {name}: {m}")
        failed = failed or bool(messages)
    print(f"ring check: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
