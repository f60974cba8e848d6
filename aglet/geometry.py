"""Rectangles, labels and instances on named sky130A layers, in 1 nm units."""

from dataclasses import dataclass, field

from . import layers

GRID = 5  # nm, the Magic grid at magscale 1 2


class LayoutError(ValueError):
    pass


def nm(um):
    """A length in um as whole nm."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6:
        raise LayoutError(f"{um} um is not a whole number of nm")
    return value


# ORIENTATIONS
# (a, b, d, e) of x' = a x + b y + c, y' = d x + e y + f, as in Magic's transform line.
# MX mirrors y (about the x axis), MY mirrors x; MXR90 mirrors y and then turns 90 degrees.
ORIENTATIONS = {
    "R0": (1, 0, 0, 1),
    "R90": (0, -1, 1, 0),
    "R180": (-1, 0, 0, -1),
    "R270": (0, 1, -1, 0),
    "MX": (1, 0, 0, -1),
    "MY": (-1, 0, 0, 1),
    "MXR90": (0, 1, 1, 0),
    "MYR90": (0, -1, -1, 0),
}


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            object.__setattr__(self, "x0", min(self.x0, self.x1))
            object.__setattr__(self, "x1", max(self.x0, self.x1))
            object.__setattr__(self, "y0", min(self.y0, self.y1))
            object.__setattr__(self, "y1", max(self.y0, self.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def coordinates(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    port: int | None = None  # port number, or None for a plain text
    use: str = "signal"      # signal, clock, power, ground
    direction: str = "input"  # input, output, bidirectional

    def coordinates(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Instance:
    cell: "Cell"
    name: str
    orientation: str = "R0"
    x: int = 0
    y: int = 0

    def transform(self):
        """(a, b, c, d, e, f) in nm."""
        if self.orientation not in ORIENTATIONS:
            raise LayoutError(f"instance {self.name}: unknown orientation {self.orientation!r}")
        a, b, d, e = ORIENTATIONS[self.orientation]
        return (a, b, self.x, d, e, self.y)

    def apply(self, x, y):
        a, b, c, d, e, f = self.transform()
        return (a * x + b * y + c, d * x + e * y + f)

    def apply_box(self, x0, y0, x1, y1):
        (u0, v0), (u1, v1) = self.apply(x0, y0), self.apply(x1, y1)
        return (min(u0, u1), min(v0, v1), max(u0, u1), max(v0, v1))


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    # DRAWING
    def rect(self, layer, x0, y0, x1, y1):
        """A rectangle, corners in nm."""
        shape = Rect(layer, x0, y0, x1, y1)
        self.rects.append(shape)
        return shape

    def label(self, text, layer, x0, y0, x1, y1, port=None, use="signal", direction="input"):
        mark = Label(text, layer, x0, y0, x1, y1, port, use, direction)
        self.labels.append(mark)
        return mark

    def place(self, cell, name, orientation="R0", x=0, y=0):
        instance = Instance(cell, name, orientation, x, y)
        self.instances.append(instance)
        return instance

    # QUERIES
    def bbox(self):
        boxes = [r.coordinates() for r in self.rects]
        boxes += [i.apply_box(*i.cell.bbox()) for i in self.instances if not i.cell.is_empty()]
        if not boxes:
            raise LayoutError(f"cell {self.name} is empty")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def is_empty(self):
        return not self.rects and all(i.cell.is_empty() for i in self.instances)

    def outline(self):
        """The cell's boundary, from its one areaid.sc rectangle."""
        boxes = [r for r in self.rects if r.layer == "areaid.sc"]
        if len(boxes) != 1:
            raise LayoutError(f"cell {self.name} has {len(boxes)} areaid.sc rectangles, not one")
        return boxes[0].coordinates()

    def children(self):
        """Every cell below this one, each once, deepest first."""
        found = []
        for instance in self.instances:
            for child in instance.cell.children() + [instance.cell]:
                if child not in found:
                    found.append(child)
        return found

    def flat(self):
        """Every rectangle and label in this cell's coordinates."""
        rects, labels = list(self.rects), list(self.labels)
        for instance in self.instances:
            inner_rects, inner_labels = instance.cell.flat()
            rects += [Rect(r.layer, *instance.apply_box(*r.coordinates())) for r in inner_rects]
            labels += [Label(t.text, t.layer, *instance.apply_box(*t.coordinates()), t.port, t.use, t.direction)
                       for t in inner_labels]
        return rects, labels

    # CHECKS
    def check(self):
        """Raise LayoutError on anything a writer must refuse."""
        self._no_cycle(())
        self._check_cells(set())
        names = [c.name for c in self.children() + [self]]
        if len(set(names)) != len(names):
            twice = sorted({name for name in names if names.count(name) > 1})
            raise LayoutError(f"cell {self.name}: two different cells are named {', '.join(twice)}")

    def _no_cycle(self, stack):
        if any(c is self for c in stack):
            path = " -> ".join(c.name for c in (*stack, self))
            raise LayoutError(f"cell {self.name} instantiates itself ({path})")
        for instance in self.instances:
            instance.cell._no_cycle((*stack, self))

    def _check_cells(self, seen):
        if id(self) in seen:
            return
        seen.add(id(self))
        if self.is_empty():
            raise LayoutError(f"cell {self.name} is empty")
        for r in self.rects:
            if r.layer not in layers.LAYERS:
                raise LayoutError(f"cell {self.name}: unknown layer {r.layer!r}")
            if [v for v in r.coordinates() if v % GRID]:
                raise LayoutError(f"cell {self.name}: {r.layer} rectangle {r.coordinates()} nm is off the {GRID} nm grid")
            if r.width == 0 or r.height == 0:
                raise LayoutError(f"cell {self.name}: {r.layer} rectangle {r.coordinates()} nm has no area")
            size = layers.CUT_SIZE.get(r.layer) or (layers.VIA1_SIZE if r.layer == "via1" else None)
            if size and (r.width, r.height) != (size, size):
                raise LayoutError(f"cell {self.name}: {r.layer} rectangle {r.coordinates()} nm is not one {size} nm cut")
        for t in self.labels:
            if t.layer not in layers.LABEL:
                raise LayoutError(f"cell {self.name}: label {t.text} on unknown label layer {t.layer!r}")
            if [v for v in t.coordinates() if v % GRID]:
                raise LayoutError(f"cell {self.name}: label {t.text} {t.coordinates()} nm is off the {GRID} nm grid")
        names = [i.name for i in self.instances]
        if len(set(names)) != len(names):
            raise LayoutError(f"cell {self.name}: two instances share a name")
        for instance in self.instances:
            instance.transform()
            if instance.x % GRID or instance.y % GRID:
                raise LayoutError(f"cell {self.name}: instance {instance.name} at ({instance.x}, {instance.y}) nm is off the {GRID} nm grid")
            instance.cell._check_cells(seen)

    def __hash__(self):
        return id(self)

    def __eq__(self, other):
        return self is other
