"""Centroid check"""

import argparse
import math
import sys
from fractions import Fraction
from typing import NamedTuple

import klayout.db as kdb

from hoist.checks.gds import load

DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)
DRAWN = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": CAPM}
# lower layer -> upper layer, each joined where they overlap
JOINS = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li1"),
         ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3_metal"), ("via3_metal", "met4"),
         ("capm", "via3_capm"), ("via3_capm", "met4")]
# drawing layer -> its label layer
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5)}
RATIO_TOLERANCE = Fraction(1, 10**6)


class Kind(NamedTuple):
    """How a side of one kind of device is written and what it counts."""
    side: str
    unit: str


KINDS = {"mos": Kind("GATE/DRAIN", "gate"), "mim": Kind("TOP/BOTTOM", "unit")}


def _usage(kind):
    """Usage line of the command, naming the sides of kind."""
    side = KINDS[kind].side
    choice = "--kind mim" if kind == "mim" else "[--kind mos|mim]"
    return f"python3 -m hoist.checks.centroid FILE.gds {side} {side} [--ratio A:B] {choice}"


class Side(NamedTuple):
    """Gates or capacitor units of one side: count, area in um2 and centroid in um."""
    name: str
    count: int
    area: float
    centroid: tuple


class Measurement(NamedTuple):
    cell: str
    first: Side
    second: Side
    distance_nm: float


class _Figures(NamedTuple):
    """Exact figures of one side in dbu: twice the area and the centroid."""
    name: str
    count: int
    area2: int
    x: Fraction
    y: Fraction

    def side(self, dbu):
        return Side(self.name, self.count, float(self.area2 * dbu * dbu / 2),
                    (float(self.x * dbu), float(self.y * dbu)))


def parse_side(text, kind="mos"):
    """Return the two nets of 'GATE/DRAIN' or 'TOP/BOTTOM'; raise ValueError if malformed."""
    parts = str(text).split("/")
    if len(parts) != 2 or not all(p and p == p.strip() for p in parts):
        raise ValueError(f"malformed side '{text}' "
                         f"(expected {KINDS[kind].side}, two net names)")
    return parts[0], parts[1]


def parse_ratio(ratio):
    """Return (A, B) as fractions from 'A:B' or a pair; raise ValueError if malformed."""
    try:
        parts = ratio.split(":") if isinstance(ratio, str) else list(ratio)
        if len(parts) != 2:
            raise ValueError
        a, b = (Fraction(p.strip()) if isinstance(p, str) else Fraction(p) for p in parts)
    except (ValueError, TypeError, ZeroDivisionError, OverflowError):
        a = b = None
    if a is None or a <= 0 or b <= 0:
        raise ValueError(f"malformed ratio '{_ratio_text(ratio)}' "
                         "(expected A:B, two positive numbers)")
    return a, b


def _ratio_text(ratio):
    if isinstance(ratio, str):
        return ratio
    try:
        return ":".join(str(p) for p in ratio)
    except TypeError:
        return str(ratio)


def _moments(points):
    """Twice the area and six times the first moments of one contour, in dbu."""
    area = mx = my = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        area += cross
        mx += (p.x + q.x) * cross
        my += (p.y + q.y) * cross
    sign = 1 if area >= 0 else -1
    return sign * area, sign * mx, sign * my


def _region_moments(region):
    """Exact area sum and first moments of all polygons, holes taken out."""
    total = [0, 0, 0]
    for poly in region.each():
        contours = [(1, list(poly.each_point_hull()))]
        contours += [(-1, list(poly.each_point_hole(n))) for n in range(poly.holes())]
        for sign, points in contours:
            for i, value in enumerate(_moments(points)):
                total[i] += sign * value
    return total


class _Nets:
    """Flat nets of one top cell, with the labels each net carries."""

    def __init__(self, layout, top):
        # Flatten in memory so that every net lives in one circuit
        top.flatten(True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def layer(name, lp):
            return self.l2n.make_layer(layout.layer(*lp), name)

        self.diff, self.poly = layer("diff", DIFF), layer("poly", POLY)
        self.layers = {name: layer(name, lp) for name, lp in DRAWN.items()}
        self.layers["poly"] = self.poly
        # Keep flat copies of the gates and capm units to compare with the net shapes
        self.gates = kdb.Region(list((self.diff & self.poly).merged().each()))
        self.units = kdb.Region(list(self.layers["capm"].merged().each()))
        self.sd = self.diff - self.poly
        self.l2n.register(self.sd, "sd")
        self.layers["sd"] = self.sd
        self.texts = {name: self.l2n.make_text_layer(layout.layer(*lp), f"{name}_label")
                      for name, lp in LABELS.items()}

        # Join only the via3 cuts outside capm to metal3, since a cut over capm
        # lands on the top plate and not on the metal3 below it.
        capm, via3 = self.layers["capm"], self.layers.pop("via3")
        for name, region in (("via3_capm", via3 & capm), ("via3_metal", via3 - capm)):
            self.l2n.register(region, name)
            self.layers[name] = region

        # Conductors and their cuts
        for region in self.layers.values():
            self.l2n.connect(region)
        for lower, upper in JOINS:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name, texts in self.texts.items():
            self.l2n.connect(self.layers[name], texts)
        self.l2n.extract_netlist()

        # Labels of each net
        self.labelled = {}
        circuits = list(self.l2n.netlist().each_circuit())
        for net in (circuits[0].each_net() if circuits else []):
            for texts in self.texts.values():
                for text in self.l2n.texts_of_net(net, self.l2n.layer_of(texts)).each():
                    self.labelled.setdefault(text.string, []).append(net)

    def label_fault(self, name):
        """Message if no net carries label name, else None."""
        if name in self.labelled:
            return None
        for layer, texts in self.texts.items():
            for text in texts.each():
                if text.string == name:
                    lp = DRAWN[layer]
                    return (f"label '{name}' on {layer} {LABELS[layer][0]}/{LABELS[layer][1]} "
                            f"touches no {layer} {lp[0]}/{lp[1]} shape")
        layers = ", ".join(f"{n} {lp[0]}/{lp[1]}" for n, lp in LABELS.items())
        return f"label '{name}' not found on {layers}"

    def shapes(self, label, layer):
        """Merged shapes on layer of every net that carries label."""
        region = kdb.Region()
        for net in self.labelled.get(label, []):
            region += self.l2n.polygons_of_net(net, self.l2n.layer_of(layer))
        return region.merged()

    def gate_side(self, gate, drain):
        """Gates whose poly is on gate and which touch a source or drain on drain."""
        return self.gates.overlapping(self.shapes(gate, self.poly)).interacting(
            self.shapes(drain, self.sd))

    def unit_side(self, top, bottom):
        """Capm units on top which lie over metal3 of bottom."""
        return self.units.overlapping(self.shapes(top, self.layers["capm"])).overlapping(
            self.shapes(bottom, self.layers["met3"]))


def _measure(path, first, second, kind):
    """Return (cell name, exact figures or None, messages)."""
    if kind not in KINDS:
        return path, None, [f"unknown kind '{kind}' (expected {' or '.join(KINDS)})"]
    try:
        sides = [parse_side(first, kind), parse_side(second, kind)]
    except ValueError as err:
        return path, None, [str(err)]
    try:
        layout, top = load(path)
    except ValueError as err:
        return path, None, [str(err)]
    name, dbu = top.name, layout.dbu
    try:
        nets = _Nets(layout, top)
    except RuntimeError as err:
        return name, None, [f"cannot extract nets: {err}"]

    def at(poly):
        c = poly.bbox().center()
        return f"({c.x * dbu:.3f}, {c.y * dbu:.3f})"

    # Gates or capacitor units
    if kind == "mos" and nets.gates.is_empty():
        return name, None, [f"no gates: poly {POLY[0]}/{POLY[1]} crosses no diff "
                            f"{DIFF[0]}/{DIFF[1]}"]
    if kind == "mim" and nets.units.is_empty():
        return name, None, [f"no units: no capm {CAPM[0]}/{CAPM[1]} shape"]

    # Labels and sides
    labels = dict.fromkeys(n for side in sides for n in side)
    faults = [f for f in map(nets.label_fault, labels) if f]
    if faults:
        return name, None, faults
    names = [str(first), str(second)]
    if kind == "mos":
        regions = [nets.gate_side(*side) for side in sides]
        empty = "side {} has no gates: no gate on net {} has a source or drain on net {}"
    else:
        regions = [nets.unit_side(*side) for side in sides]
        empty = "side {} has no units: no capm on net {} lies over metal3 of net {}"
    messages = [empty.format(n, *side) for n, side, r in zip(names, sides, regions)
                if r.is_empty()]
    messages += [f"{KINDS[kind].unit} at {at(p)} belongs to both {names[0]} and {names[1]}"
                 for p in regions[0].overlapping(regions[1]).each()]
    if messages:
        return name, None, messages

    # Exact areas and centroids in dbu
    figures = []
    for n, region in zip(names, regions):
        area2, mx, my = _region_moments(region)
        figures.append(_Figures(n, region.count(), area2, Fraction(mx, 3 * area2),
                                Fraction(my, 3 * area2)))
    return name, (figures, Fraction(repr(dbu))), []


def _nanometres(figures, dbu):
    """Distance of the two centroids in nm, rounded only by the square root."""
    first, second = figures
    square = (first.x - second.x) ** 2 + (first.y - second.y) ** 2
    return math.sqrt(square * (dbu * 1000) ** 2)


def measure(path, first, second, kind="mos"):
    """Measurement of both sides; raise ValueError with the messages if none."""
    name, exact, messages = _measure(str(path), first, second, kind)
    if messages:
        raise ValueError("; ".join(f"{name}: {m}" for m in messages))
    figures, dbu = exact
    distance = _nanometres(figures, dbu)
    return Measurement(name, *(f.side(dbu) for f in figures), distance)


def inspect(path, first, second, ratio=(1, 1), kind="mos"):
    """Return (name, messages, progress lines)."""
    path = str(path)
    try:
        a, b = parse_ratio(ratio)
    except ValueError as err:
        return path, [str(err)], []
    name, exact, messages = _measure(path, first, second, kind)
    if messages:
        return name, messages, []
    figures, dbu = exact
    sides = [f.side(dbu) for f in figures]
    unit = KINDS[kind].unit
    progress = [f"{s.name} {s.count} {unit}{'' if s.count == 1 else 's'} {s.area:.3f} um2 "
                f"at ({s.centroid[0]:.3f}, {s.centroid[1]:.3f}) um" for s in sides]

    # Exact centroids must coincide
    distance = _nanometres(figures, dbu)
    if (figures[0].x, figures[0].y) != (figures[1].x, figures[1].y):
        where = ", ".join(f"{s.name} at ({s.centroid[0]:.4f}, {s.centroid[1]:.4f}) um"
                          for s in sides)
        messages.append(f"centroids {distance:.3f} nm apart, they must coincide: {where}")

    # Area ratio, second side over first
    measured, expected = Fraction(figures[1].area2, figures[0].area2), b / a
    progress.append(f"centroids {distance:.1f} nm apart, area ratio {float(measured):.6f}")
    if abs(measured - expected) > expected * RATIO_TOLERANCE:
        messages.append(
            f"area ratio {float(measured):.6f} of {sides[1].name} over {sides[0].name}, "
            f"expected {float(expected):.6f} for {_ratio_text(ratio)} within "
            f"{float(RATIO_TOLERANCE):g} relative: {sides[0].name} {sides[0].area:.3f} um2, "
            f"{sides[1].name} {sides[1].area:.3f} um2")
    return name, messages, progress


def check_file(path, first, second, ratio=(1, 1), kind="mos"):
    """Failure messages for one GDS file, each 'CELL: MESSAGE'; empty when clean."""
    name, messages, _ = inspect(path, first, second, ratio, kind)
    return [f"{name}: {m}" for m in messages]


def _argument(parse):
    """Wrap a parser so that argparse prints its message."""
    def convert(text):
        try:
            parse(text)
        except ValueError as err:
            raise argparse.ArgumentTypeError(str(err)) from None
        return text
    return convert


def _kind_of(argv):
    """The --kind given in argv if it is known, else mos."""
    for i, arg in enumerate(argv):
        if arg == "--kind" and i + 1 < len(argv):
            kind = argv[i + 1]
        elif arg.startswith("--kind="):
            kind = arg.split("=", 1)[1]
        else:
            continue
        return kind if kind in KINDS else "mos"
    return "mos"


def main(argv):
    # Read the kind ahead of the sides so that the usage and the side errors
    # name the right nets. An unknown kind is refused by the parser below.
    kind = _kind_of(argv)
    parser = argparse.ArgumentParser(prog="python3 -m hoist.checks.centroid",
                                     usage=_usage(kind), allow_abbrev=False,
                                     description="Compare the centroids and areas of the "
                                     "gates or capacitor units of two sides of a matched "
                                     "device.")
    parser.add_argument("path", metavar="FILE.gds")
    side = _argument(lambda text: parse_side(text, kind))
    parser.add_argument("first", metavar="SIDE", type=side)
    parser.add_argument("second", metavar="SIDE", type=side)
    parser.add_argument("--ratio", metavar="A:B", default="1:1", type=_argument(parse_ratio),
                        help="area of the second side over the first is B/A (default 1:1)")
    parser.add_argument("--kind", default="mos", choices=list(KINDS),
                        help="mos transistors, sides GATE/DRAIN, or mim capacitors, sides "
                        "TOP/BOTTOM (default mos)")
    args = parser.parse_args(argv)
    name, messages, progress = inspect(args.path, args.first, args.second, args.ratio,
                                       args.kind)
    for line in progress + messages:
        print(f"centroid check: {name}: {line}")
    print(f"centroid check: {'FAIL' if messages else 'PASS'}")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
