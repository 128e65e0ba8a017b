"""Interdigitated fringe capacitor on met1 to met3 over a li1 floor, its top plate enclosed by its bottom plate.

The bottom plate is a frame on every metal from met1 to met3, a solid li1 floor
under the whole capacitor and the bottom fingers, which hang from the lower edge
of the frame. The top fingers hang from a spine inside the upper edge of the
frame, so the top plate sees the bottom plate on every side and from below. It
leaves through a via3 on its met3 spine and runs sideways on met4 over its own
frame, so nothing but its own bottom plate lies beside or under it.
"""

from dataclasses import dataclass

from dufpal import rules as r
from dufpal import wires
from dufpal.design import DesignError, Integer, Number, Text, TextList
from dufpal.geometry import Cell, Rect, magic_script

SCHEMA = {
    "layers": TextList(),
    "finger_width": Number(0.14, 5.0),
    "finger_spacing": Number(0.14, 5.0),
    "fingers": Integer(1, 64),
    "finger_length": Number(0.3, 100.0),
    "spine_width": Number(0.3, 5.0),
    "width": Number(1.0, 200.0),
    "height": Number(1.0, 200.0),
    "top_exit": Text(choices=("left", "right")),
    "bottom_exit": Text(choices=("none", "left", "right")),
}

# metals that may carry fingers, lowest first; the frame is drawn on all of them
METALS = ("m1", "m2", "m3")
SMALLEST = {"m1": (r.M1_WIDTH, r.M1_SPACE), "m2": (r.M2_WIDTH, r.M2_SPACE), "m3": (r.M3_WIDTH, r.M3_SPACE)}

# cuts between the floor and the metals, with the smallest box Magic takes for each
CUTS = (("mcon", r.MCON), ("via1", r.VIA1), ("via2", r.VIA2))

# frame wide enough for a via2 strip with met2 past it on both long sides; the met1 and met2 spines are as wide
FRAME = r.VIA2 + 2 * r.VIA2_M2_END
SPINE = FRAME
# inset of every cut strip from the metal edges around it
CUT_INSET = (FRAME - r.VIA2) // 2

VIA3 = 320  # via3.1 with 2 x via3.4, as Magic draws it
VIA3_M3_END = 30  # via3.5 less via3.4, on one pair of sides
VIA3_M4_ENCLOSURE = 5  # met4.3 less via3.4
M4_SPACE = 300  # met4.2
VIA3_PAD = 640  # met3 under a lone via3, tall enough for met3's smallest area


def via3(cell, x, y):
    """A lone via3 centred on a point, with the met3 and met4 around it."""
    cell.paint("m3", wires.centred(x, y, VIA3 + 2 * VIA3_M3_END, VIA3_PAD))
    cell.paint("via3", wires.centred(x, y, VIA3, VIA3))
    cell.paint("m4", wires.centred(x, y, VIA3 + 2 * VIA3_M4_ENCLOSURE, VIA3 + 2 * VIA3_M4_ENCLOSURE))


@dataclass(frozen=True)
class Geometry:
    """Sizes of one capacitor and of its outline in nm, and the finger layers."""

    layers: tuple
    width: int
    spacing: int
    fingers: int
    length: int
    spine: int
    outline_width: int
    outline_height: int

    @property
    def inner_width(self):
        return (2 * self.fingers - 1) * self.width + 2 * self.fingers * self.spacing

    @property
    def plate_width(self):
        return self.inner_width + 2 * FRAME

    @property
    def plate_height(self):
        return 2 * FRAME + self.spacing + self.top_gap + self.length + self.spine

    @property
    def dx(self):
        """Left edge of the capacitor's frame in the outline, which centres it."""
        return (self.outline_width - self.plate_width) // (2 * r.GRID) * r.GRID

    @property
    def dy(self):
        return (self.outline_height - self.plate_height) // (2 * r.GRID) * r.GRID

    @property
    def spine_bottom(self):
        return self.plate_height - FRAME - self.top_gap - self.spine

    @property
    def top_gap(self):
        """Gap between the met3 spine and the frame above it, where met3 carries no fingers too."""
        return max(self.spacing, r.M3_SPACE)

    def finger_left(self, index):
        """Left edge of interior finger index, from the left; even indices are top fingers."""
        return FRAME + self.spacing + index * (self.width + self.spacing)


def geometry(design):
    return Geometry(
        tuple(design["layers"]),
        r.nm(design["finger_width"]),
        r.nm(design["finger_spacing"]),
        design["fingers"],
        r.nm(design["finger_length"]),
        r.nm(design["spine_width"]),
        r.nm(design["width"]),
        r.nm(design["height"]),
    )


def validate(design):
    path = design["path"]
    layers = design["layers"]
    unknown = [layer for layer in layers if layer not in METALS]
    if unknown:
        raise DesignError(path, "layers", f"{', '.join(unknown)} can't carry fingers; use some of {', '.join(METALS)}")
    start = METALS.index(layers[0])
    if tuple(layers) != METALS[start : start + len(layers)]:
        raise DesignError(path, "layers", f"{layers} must be a run of {', '.join(METALS)}, lowest first")
    for key in ("finger_width", "finger_spacing", "finger_length", "spine_width", "width", "height"):
        if not r.on_grid(design[key]):
            raise DesignError(path, key, f"{design[key]} um is off the {r.GRID} nm grid")
    shape = geometry(design)
    for layer in layers:
        width, space = SMALLEST[layer]
        if shape.width < width:
            raise DesignError(path, "finger_width", f"{design['finger_width']} um is below the {width} nm {layer} width")
        if shape.spacing < space:
            raise DesignError(
                path, "finger_spacing", f"{design['finger_spacing']} um is below the {space} nm {layer} spacing"
            )
    if shape.spine < VIA3 + 2 * VIA3_M3_END:
        raise DesignError(path, "spine_width", f"{design['spine_width']} um can't hold a via3 on met3")
    if shape.fingers < 2:
        raise DesignError(path, "fingers", "one top finger leaves its spine too short for a via3")
    if shape.outline_height < shape.plate_height:
        raise DesignError(
            path, "height", f"{design['height']} um is below the {shape.plate_height / 1000:g} um that the fingers need"
        )
    if shape.outline_width < shape.plate_width:
        raise DesignError(
            path, "width", f"{design['width']} um is below the {shape.plate_width / 1000:g} um that the fingers need"
        )


def cell_name(shape, tied=False):
    layers = "".join(layer[-1] for layer in shape.layers)
    name = (
        f"fringe_m{layers}_w{shape.width}_s{shape.spacing}_n{shape.fingers}"
        f"_l{shape.length}_k{shape.spine}_x{shape.outline_width}_y{shape.outline_height}"
    )
    return name + "_tied" if tied else name


def frame_rects(shape):
    width, height = shape.plate_width, shape.plate_height
    return [
        Rect(0, 0, width, FRAME),
        Rect(0, height - FRAME, width, height),
        Rect(0, 0, FRAME, height),
        Rect(width - FRAME, 0, width, height),
    ]


def cut_rects(shape, size):
    """Cut strips along the middle of the four frame sides."""
    width, height = shape.plate_width, shape.plate_height
    low = (FRAME - size) // 2
    return [
        Rect(CUT_INSET, low, width - CUT_INSET, low + size),
        Rect(CUT_INSET, height - low - size, width - CUT_INSET, height - low),
        Rect(low, CUT_INSET, low + size, height - CUT_INSET),
        Rect(width - low - size, CUT_INSET, width - low, height - CUT_INSET),
    ]


def spine_rect(shape, metal="m3"):
    """The top plate's spine; on met1 and met2 it is only as wide as its vias need, along the fingers' ends."""
    gap = shape.spacing if metal in shape.layers else max(shape.spacing, SMALLEST[metal][1])
    left, right = FRAME + gap, shape.plate_width - FRAME - gap
    width = shape.spine if metal == "m3" else SPINE
    return Rect(left, shape.spine_bottom, right, shape.spine_bottom + width)


def finger_rects(shape, plate):
    """The interior fingers of one plate ("top" or "bottom")."""
    rects = []
    for index in range(2 * shape.fingers - 1):
        left = shape.finger_left(index)
        if index % 2 == 0 and plate == "top":
            rects.append(Rect(left, shape.spine_bottom - shape.length, left + shape.width, shape.spine_bottom))
        elif index % 2 == 1 and plate == "bottom":
            rects.append(Rect(left, FRAME, left + shape.width, FRAME + shape.length))
    return rects


# how far the met4 of a plate reaches past the cell's side, onto the line in the channel beside it
REACH = 600


def top_via(shape):
    """The via3 on the middle of the met3 spine, in the outline's coordinates.

    A spine of an odd number of grid steps has no middle on the grid, so the via3 sits
    half a step low there.
    """
    spine = spine_rect(shape)
    bottom = spine.bottom + (spine.height - VIA3) // (2 * r.GRID) * r.GRID
    via = Rect(spine.left + VIA3_M3_END, bottom, spine.right - VIA3_M3_END, bottom + VIA3)
    return via.moved(shape.dx, shape.dy)


def bottom_via(shape):
    """The via3 on the middle of the frame's lower side, in the outline's coordinates."""
    spine = spine_rect(shape)
    middle = FRAME // 2
    via = Rect(spine.left + VIA3_M3_END, middle - VIA3 // 2, spine.right - VIA3_M3_END, middle + VIA3 // 2)
    return via.moved(shape.dx, shape.dy)


# met4 over a via3
STUB_HEIGHT = VIA3 + 2 * VIA3_M4_ENCLOSURE


def stub(shape, via, side, reach):
    """met4 from a via3 over the cell's side and reach nm past it."""
    bottom, top = via.bottom - VIA3_M4_ENCLOSURE, via.bottom - VIA3_M4_ENCLOSURE + STUB_HEIGHT
    if side == "left":
        return Rect(-reach, bottom, via.right + VIA3_M4_ENCLOSURE, top)
    return Rect(via.left - VIA3_M4_ENCLOSURE, bottom, shape.outline_width + reach, top)


def exits(cell, shape, x, y, top_side, bottom_side, reach=REACH):
    """Paints the via3 and met4 that take the plates of a capacitor placed at (x, y) sideways into the channels.

    The top plate leaves from its spine to top_side, the bottom plate (a bridge's)
    from the frame's lower side to bottom_side, or not at all. Returns the met4 of the
    top plate, and that of the bottom plate or None.
    """
    via = top_via(shape)
    cell.paint("via3", via.moved(x, y))
    top = cell.paint("m4", stub(shape, via, top_side, reach).moved(x, y))
    if bottom_side == "none":
        return top, None
    via = bottom_via(shape)
    cell.paint("via3", via.moved(x, y))
    return top, cell.paint("m4", stub(shape, via, bottom_side, reach).moved(x, y))


def draw(shape, tied=False):
    """The capacitor as its own cell, lower left corner of its outline at the origin; tied joins its plates (a dummy)."""
    cell = Cell(cell_name(shape, tied))
    cell.extent = Rect(0, 0, shape.outline_width, shape.outline_height)

    def paint(layer, rect):
        cell.paint(layer, rect.moved(shape.dx, shape.dy))

    paint("li", Rect(0, 0, shape.plate_width, shape.plate_height))
    for metal in METALS:
        for rect in frame_rects(shape):
            paint(metal, rect)
    for via, size in CUTS:
        for rect in cut_rects(shape, size):
            paint(via, rect)

    for index, metal in enumerate(METALS):
        spine = spine_rect(shape, metal)
        paint(metal, spine)
        if metal in shape.layers:
            for rect in finger_rects(shape, "top") + finger_rects(shape, "bottom"):
                paint(metal, rect)
        if index:
            low = spine.bottom + (SPINE - r.VIA2) // 2
            paint(CUTS[index][0], Rect(spine.left + CUT_INSET, low, spine.right - CUT_INSET, low + r.VIA2))
    if tied:
        spine = spine_rect(shape, "m1")
        paint("m1", Rect(FRAME, spine.bottom, spine.left, spine.top))

    return cell


def frame_side(shape):
    """The met3 of the frame's left side, in the outline's coordinates."""
    return Rect(0, FRAME, FRAME, shape.plate_height - FRAME).moved(shape.dx, shape.dy)


def assemble(design):
    """The test instance: the capacitor with its plates taken out on met4 as an array takes them."""
    shape = geometry(design)
    top = Cell(design["cell"])
    top.place(draw(shape), 0, 0)
    top_metal, bottom_metal = exits(top, shape, 0, 0, design["top_exit"], design["bottom_exit"])
    top.label("top", "m4", top_metal, port=1)
    if bottom_metal is None:
        top.label("bottom", "m3", frame_side(shape), port=2)
    else:
        top.label("bottom", "m4", bottom_metal, port=2)
    return top


def layout(design, out):
    top = assemble(design)
    return magic_script(top, f"{out}/gds/{design['cell']}.gds", f"{out}/lef/{design['cell']}.lef")


def ports(design):
    return ["top", "bottom"]


def netlist(design):
    shape = geometry(design)
    return (
        f"* fringe capacitor {cell_name(shape)}, its value from extraction\n"
        f".subckt {design['cell']} {' '.join(ports(design))}\n"
        f".ends {design['cell']}\n"
    )
