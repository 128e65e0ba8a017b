"""Rectangles, cells and the Magic Tcl script that draws them (integer nm throughout)."""

from dataclasses import dataclass, field

from dufpal.rules import GRID


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for value in (self.left, self.bottom, self.right, self.top):
            if value % GRID:
                raise ValueError(f"{self} is off the {GRID} nm grid")
        if self.right <= self.left or self.top <= self.bottom:
            raise ValueError(f"{self} is empty")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Rect(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def mirrored(self):
        """Mirror image about the vertical axis x = 0."""
        return Rect(-self.right, self.bottom, -self.left, self.top)

    def union(self, other):
        return Rect(
            min(self.left, other.left),
            min(self.bottom, other.bottom),
            max(self.right, other.right),
            max(self.top, other.top),
        )


def box(x_centre, y_centre, width, height):
    """A rectangle given by its centre and size; the size must keep the edges on grid."""
    return Rect(x_centre - width // 2, y_centre - height // 2, x_centre + width - width // 2, y_centre + height - height // 2)


@dataclass
class Pin:
    """A point where the router may reach a terminal: a met1 stub end, facing up or down."""

    terminal: str
    x: int
    y: int
    side: str


@dataclass
class Instance:
    cell: "Cell"
    x: int
    y: int
    mirrored: bool = False

    def transform(self, rect):
        if self.mirrored:
            rect = rect.mirrored()
        return rect.moved(self.x, self.y)

    def point(self, x, y):
        return (self.x - x if self.mirrored else self.x + x, self.y + y)


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    extent: Rect | None = None

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def label(self, text, layer, rect, port=None):
        """A label on a shape of the layer; port gives its order when it is a port of the cell."""
        self.labels.append((text, layer, rect, port))

    def place(self, cell, x, y, mirrored=False):
        instance = Instance(cell, x, y, mirrored)
        self.instances.append(instance)
        return instance

    def bbox(self):
        """Bounding box of every shape, including those of placed cells."""
        boxes = [rect for _, rect in self.shapes]
        for instance in self.instances:
            inner = instance.cell.bbox()
            if inner is not None:
                boxes.append(instance.transform(inner))
        if not boxes:
            return None
        result = boxes[0]
        for rect in boxes[1:]:
            result = result.union(rect)
        return result

    def flat_shapes(self):
        """Every (layer, rect) of the cell and its placed cells, in this cell's coordinates."""
        result = list(self.shapes)
        for instance in self.instances:
            for layer, rect in instance.cell.flat_shapes():
                result.append((layer, instance.transform(rect)))
        return result


def um(value):
    return f"{value / 1000:.3f}um"


def rect_command(rect):
    return f"box values {um(rect.left)} {um(rect.bottom)} {um(rect.right)} {um(rect.top)}"


def subcells(cell, found=None):
    """Cells placed under this one, children first, each once."""
    if found is None:
        found = {}
    for instance in cell.instances:
        child = instance.cell
        if child.name not in found:
            subcells(child, found)
            found[child.name] = child
    return found


def cell_script(cell):
    lines = [f"load {cell.name} -silent", "box values 0 0 0 0"]
    for layer, rect in cell.shapes:
        lines.append(rect_command(rect))
        lines.append(f"paint {layer}")
    for instance in cell.instances:
        orientation = " h" if instance.mirrored else ""
        lines.append(f"box values {um(instance.x)} {um(instance.y)} {um(instance.x)} {um(instance.y)}")
        lines.append(f"getcell {instance.cell.name}{orientation} child 0 0 parent {um(instance.x)} {um(instance.y)}")
    for text, layer, rect, port in cell.labels:
        lines.append(rect_command(rect))
        lines.append(f"label {text} c {layer}")
        if port is not None:
            lines.append(f"port make {port}")
    return lines


def magic_script(top, gds_path, lef_path):
    """Tcl for Magic that draws every cell, then writes the GDS and the LEF of the top cell."""
    lines = ["drc off"]
    for child in subcells(top).values():
        lines.extend(cell_script(child))
    lines.extend(cell_script(top))
    lines += [
        f"load {top.name}",
        "select top cell",
        "gds compress 0",
        f"gds write {gds_path}",
        f"lef write {lef_path}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
