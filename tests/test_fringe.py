import random
from pathlib import Path

import klayout.db as kdb
import pytest
from magic_gds import written_by_magic

from dufpal import registry
from dufpal import rules as r
from dufpal.design import DesignError
from dufpal.geometry import Rect
from dufpal.primitives import fringe

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitors"
DESIGNS = ["unit_capacitor", "half_unit_capacitor", "bridge_capacitor"]
# spine widths and finger lengths of an odd number of grid steps
ODD_STEPS = [
    "fringe_spine_1135",
    "fringe_spine_1935",
    "fringe_spine_3805",
    "fringe_spine_705",
    "fringe_length_2010",
    "fringe_length_1005",
    "fringe_length_4020",
]

# GDS layers as Magic's sky130A technology writes them
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# case file, key named by the error, words of the problem
REFUSED = [
    ("fringe_below_height", "height", "2.775 um is below the 2.78 um that the fingers need"),
    ("fringe_narrow", "width", "2.835 um is below the 2.84 um that the fingers need"),
    ("fringe_m3_spacing", "finger_spacing", "0.295 um is below the 300 nm m3 spacing"),
    ("fringe_gap_in_layers", "layers", "must be a run of m1, m2, m3"),
    ("fringe_unknown_layer", "layers", "li can't carry fingers"),
    ("fringe_one_finger", "fingers", "one top finger leaves its spine too short for a via3"),
    ("fringe_narrow_spine", "spine_width", "0.375 um can't hold a via3 on met3"),
    ("fringe_off_grid", "finger_length", "1.0025 um is off the 5 nm grid"),
    ("fringe_spine_text", "spine_width", "expected a number, got str '1.135'"),
]


@pytest.mark.parametrize("name, key, problem", REFUSED, ids=[case[0] for case in REFUSED])
def test_a_capacitor_past_a_limit_is_refused(name, key, problem):
    with pytest.raises(DesignError) as caught:
        registry.load(CASES / f"{name}.yaml")

    assert caught.value.key == key
    assert problem in str(caught.value)


@pytest.mark.parametrize("name", ["fringe_at_least_height", "fringe_m1_m2_spacing"])
def test_a_capacitor_at_its_limits_loads(name):
    assert registry.load(CASES / f"{name}.yaml")["cell"] == name


def shapes_of(cell):
    found = {}
    for layer, rect in cell.flat_shapes():
        found.setdefault(layer, []).append(rect)
    return found


def inside(rect, box):
    return box.left <= rect.left and rect.right <= box.right and box.bottom <= rect.bottom and rect.top <= box.top


def apart(one, other):
    """Distance between two rectangles, zero where they touch or overlap."""
    dx = max(other.left - one.right, one.left - other.right, 0)
    dy = max(other.bottom - one.top, one.bottom - other.top, 0)
    return max(dx, dy)


def plates(shape, metal):
    """Top-plate and bottom-plate shapes of one metal, in the outline's coordinates."""
    top = [fringe.spine_rect(shape, metal)]
    bottom = list(fringe.frame_rects(shape))
    if metal in shape.layers:
        top += fringe.finger_rects(shape, "top")
        bottom += fringe.finger_rects(shape, "bottom")
    return [rect.moved(shape.dx, shape.dy) for rect in top], [rect.moved(shape.dx, shape.dy) for rect in bottom]


@pytest.mark.parametrize("name", DESIGNS)
def test_the_top_plate_is_enclosed_by_the_bottom_plate_and_apart_from_it(name):
    design = registry.load(ROOT / "designs" / f"{name}.yaml")
    shape = fringe.geometry(design)
    drawn = shapes_of(fringe.draw(shape))
    floor = Rect(shape.dx, shape.dy, shape.dx + shape.plate_width, shape.dy + shape.plate_height)

    assert floor in drawn["li"]
    for metal in fringe.METALS:
        top, bottom = plates(shape, metal)
        inner = Rect(floor.left + fringe.FRAME, floor.bottom + fringe.FRAME, floor.right - fringe.FRAME, floor.top - fringe.FRAME)
        for rect in top:
            assert rect in drawn[metal]
            assert inside(rect, inner)
            least = min(apart(rect, other) for other in bottom)
            assert least >= fringe.SMALLEST[metal][1] if metal not in shape.layers else least >= shape.spacing


def test_a_tied_capacitor_joins_its_plates_and_the_plain_one_does_not():
    design = registry.load(ROOT / "designs" / "unit_capacitor.yaml")
    shape = fringe.geometry(design)
    plain = shapes_of(fringe.draw(shape))["m1"]
    tied = shapes_of(fringe.draw(shape, tied=True))["m1"]
    spine = fringe.spine_rect(shape, "m1").moved(shape.dx, shape.dy)
    frame = fringe.frame_rects(shape)[2].moved(shape.dx, shape.dy)

    extra = [rect for rect in tied if rect not in plain]
    assert len(extra) == 1
    assert apart(extra[0], spine) == 0 and apart(extra[0], frame) == 0


def test_two_sizes_never_share_a_cell_name():
    names = set()
    for name in DESIGNS:
        shape = fringe.geometry(registry.load(ROOT / "designs" / f"{name}.yaml"))
        names.add(fringe.cell_name(shape))
        names.add(fringe.cell_name(shape, tied=True))

    assert len(names) == 2 * len(DESIGNS)


def test_the_plates_leave_on_met4_to_the_sides_asked_for():
    design = registry.load(ROOT / "designs" / "bridge_capacitor.yaml")
    shape = fringe.geometry(design)
    cell = fringe.assemble(design)
    met4 = [rect for layer, rect in cell.shapes if layer == "m4"]
    labels = {text: (layer, rect) for text, layer, rect, _ in cell.labels}

    assert len(met4) == 2
    top, bottom = labels["top"][1], labels["bottom"][1]
    assert top.left == -fringe.REACH and top.right < shape.outline_width
    assert bottom.right == shape.outline_width + fringe.REACH and bottom.left > 0
    assert fringe.ports(design) == ["top", "bottom"]


def test_the_unit_test_instance_labels_its_bottom_plate_on_the_frame():
    design = registry.load(ROOT / "designs" / "unit_capacitor.yaml")
    cell = fringe.assemble(design)
    labels = {text: (layer, rect, port) for text, layer, rect, port in cell.labels}

    assert labels["top"][0] == "m4" and labels["top"][2] == 1
    assert labels["bottom"][0] == "m3" and labels["bottom"][2] == 2
    assert ".subckt unit_capacitor top bottom" in fringe.netlist(design)


def test_outline_centres_the_capacitor_on_the_grid():
    design = registry.load(ROOT / "designs" / "half_unit_capacitor.yaml")
    shape = fringe.geometry(design)

    assert shape.dx % r.GRID == 0 and shape.dy % r.GRID == 0
    assert abs(2 * shape.dx + shape.plate_width - shape.outline_width) <= 2 * r.GRID
    assert abs(2 * shape.dy + shape.plate_height - shape.outline_height) <= 2 * r.GRID


# sizes of an odd number of grid steps


def on_grid(rect):
    return all(value % r.GRID == 0 for value in (rect.left, rect.bottom, rect.right, rect.top))


@pytest.mark.parametrize("name", ODD_STEPS)
def test_a_size_of_an_odd_number_of_grid_steps_draws_on_the_grid(name):
    design = registry.load(CASES / f"{name}.yaml")
    shape = fringe.geometry(design)
    cell = fringe.assemble(design)
    spine = fringe.spine_rect(shape).moved(shape.dx, shape.dy)
    via = fringe.top_via(shape)

    assert all(on_grid(rect) for _, rect in cell.flat_shapes())
    assert spine.height == round(design["spine_width"] * 1000)
    assert {rect.height for rect in fringe.finger_rects(shape, "top")} == {round(design["finger_length"] * 1000)}
    assert inside(via, spine)
    assert via.left - spine.left == fringe.VIA3_M3_END and spine.right - via.right == fringe.VIA3_M3_END
    assert 0 <= (spine.top - via.top) - (via.bottom - spine.bottom) <= r.GRID


@pytest.mark.parametrize("name", ODD_STEPS)
def test_magic_writes_a_size_of_an_odd_number_of_grid_steps_on_the_grid(tmp_path, name):
    design = registry.load(CASES / f"{name}.yaml")
    layout = written_by_magic(tmp_path, name, fringe.layout(design, tmp_path))
    (top,) = layout.top_cells()
    step = round(r.GRID / 1000 / layout.dbu)

    assert step == r.GRID
    points = 0
    for index in layout.layer_indexes():
        for polygon in kdb.Region(top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % step == 0 and point.y % step == 0, (layout.get_info(index), point)
                points += 1
    assert points > 0
    for layer in (MET3, VIA3, MET4):
        assert not kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).is_empty(), layer


def test_every_finger_length_on_the_grid_passes_the_description_check():
    design = registry.load(CASES / "fringe_length_2010.yaml")
    design["height"] = 200.0
    lengths = range(300, 100_001, r.GRID)
    accepted = 0
    for length in lengths:
        fringe.validate({**design, "finger_length": length / 1000})
        accepted += 1

    assert accepted == len(lengths) == 19_941


def test_a_finger_length_one_nm_off_the_grid_is_refused_with_file_and_key():
    design = registry.load(CASES / "fringe_length_2010.yaml")
    design["height"] = 200.0
    lengths = [length + offset for length in range(305, 100_000, r.GRID) for offset in (-1, 1)]
    refused = 0
    for length in lengths:
        with pytest.raises(DesignError) as caught:
            fringe.validate({**design, "finger_length": length / 1000})
        assert caught.value.path == design["path"] and caught.value.key == "finger_length"
        refused += 1

    assert refused == len(lengths) == 39_878


def random_design(rng, index):
    """A legal description drawn from the schema's ranges in grid steps, as the loader returns it."""
    start = rng.randrange(len(fringe.METALS))
    layers = list(fringe.METALS[start : start + rng.randrange(1, len(fringe.METALS) - start + 1)])
    least = max(fringe.SMALLEST[layer][0] for layer in layers)
    width, spacing = (rng.randrange(least, 2001, r.GRID) for _ in range(2))
    fingers = rng.randrange(2, 9)
    length = rng.randrange(300, 20_001, r.GRID)
    spine = rng.randrange(fringe.VIA3 + 2 * fringe.VIA3_M3_END, 5001, r.GRID)
    plate = fringe.Geometry(tuple(layers), width, spacing, fingers, length, spine, 0, 0)
    outline = (
        min(plate.plate_width + rng.randrange(0, 2001, r.GRID), 200_000),
        min(plate.plate_height + rng.randrange(0, 2001, r.GRID), 200_000),
    )
    return {
        "cell": f"random_{index}",
        "kit": "sky130A",
        "generator": "fringe",
        "path": f"random_{index}.yaml",
        "layers": layers,
        "finger_width": width / 1000,
        "finger_spacing": spacing / 1000,
        "fingers": fingers,
        "finger_length": length / 1000,
        "spine_width": spine / 1000,
        "width": outline[0] / 1000,
        "height": outline[1] / 1000,
        "top_exit": rng.choice(["left", "right"]),
        "bottom_exit": rng.choice(["none", "left", "right"]),
    }


def test_random_legal_descriptions_draw_on_the_grid():
    rng = random.Random(130)
    count = 400
    drawn = 0
    odd = 0
    for index in range(count):
        design = random_design(rng, index)
        fringe.validate(design)
        cell = fringe.assemble(design)
        assert all(on_grid(rect) for _, rect in cell.flat_shapes()), design
        drawn += 1
        odd += round(design["spine_width"] * 1000) % (2 * r.GRID) != 0

    assert drawn == count
    assert odd > count // 4
