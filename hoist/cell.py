"""Cell model"""

from dataclasses import dataclass, field

from hoist import rules


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % rules.GRID:
                raise ValueError(f"box {self} is off the {rules.GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy, mirror=False):
        if mirror:
            return Box(-self.x1 + dx, self.y0 + dy, -self.x0 + dx, self.y1 + dy)
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def flipped(self, dx, dy):
        """Mirrored top to bottom about y = 0, then moved"""
        return Box(self.x0 + dx, dy - self.y1, self.x1 + dx, dy - self.y0)


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box
    port: int = 0
    use: str = "signal"


@dataclass(frozen=True)
class Use:
    """A subcell placed with its origin at (x, y), mirrored top to bottom when flipped"""
    cell: "Cell"
    name: str
    x: int
    y: int
    flipped: bool = False

    def place(self, box):
        """A box of the subcell in the coordinates of the cell that uses it"""
        return box.flipped(self.x, self.y) if self.flipped else box.moved(self.x, self.y)


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    uses: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        box = Box(x0, y0, x1, y1)
        self.shapes.append(Shape(layer, box))
        return box

    def label(self, text, layer, box, port=0, use="signal"):
        self.labels.append(Label(text, layer, box, port, use))

    def place(self, cell, name, x, y, flipped=False):
        use = Use(cell, name, x, y, flipped)
        self.uses.append(use)
        return use

    def paste(self, other, dx=0, dy=0, mirror=False):
        """Copy another cell's shapes in, moved and optionally mirrored in x"""
        for shape in other.shapes:
            self.shapes.append(Shape(shape.layer, shape.box.moved(dx, dy, mirror)))

    def bbox(self, layers=None):
        boxes = [s.box for s in self.shapes if layers is None or s.layer in layers]
        for use in self.uses:
            if layers is None:
                boxes.append(use.place(use.cell.bbox()))
        if not boxes:
            raise ValueError(f"cell {self.name} has no shapes on {layers or 'any layer'}")
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def ports(self):
        return [label.text for label in sorted(self.labels, key=lambda l: l.port) if label.port]

    def subcells(self):
        """Every cell used below this one, deepest first, each once"""
        found = []
        for use in self.uses:
            for inner in use.cell.subcells() + [use.cell]:
                if inner.name not in [c.name for c in found]:
                    found.append(inner)
        return found
