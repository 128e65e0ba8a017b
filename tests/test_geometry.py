import re
from decimal import Decimal
from pathlib import Path

import pytest

from dufpal import registry
from dufpal.blocks import strongarm
from dufpal.geometry import Cell, Rect, box, cell_script, magic_script, subcells, um
from dufpal.primitives import diffpair

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("corners", [(0, 0, 7, 10), (3, 0, 10, 10), (0, 0, 10, 12), (0, -1, 10, 10)])
def test_rect_refuses_off_grid_corners(corners):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect(*corners)


@pytest.mark.parametrize("corners", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 5, 10), (0, 10, 10, 5)])
def test_rect_refuses_empty_rectangles(corners):
    with pytest.raises(ValueError, match="is empty"):
        Rect(*corners)


def test_smallest_rect_is_one_grid_step():
    rect = Rect(-5, -5, 0, 0)

    assert (rect.width, rect.height) == (5, 5)


def test_mirror_about_the_vertical_axis():
    rect = Rect(100, 20, 300, 70)

    assert rect.mirrored() == Rect(-300, 20, -100, 70)
    assert rect.mirrored().mirrored() == rect
    assert Rect(-50, 0, 50, 10).mirrored() == Rect(-50, 0, 50, 10)


def test_move_and_union():
    rect = Rect(0, 0, 100, 50)

    assert rect.moved(-200, 35) == Rect(-200, 35, -100, 85)
    assert rect.union(Rect(-20, 10, 30, 90)) == Rect(-20, 0, 100, 90)
    assert rect.union(rect) == rect
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        rect.moved(2, 0)


def test_box_is_centred_and_refuses_a_size_that_puts_edges_off_grid():
    assert box(0, 0, 170, 260) == Rect(-85, -130, 85, 130)
    assert box(1000, -500, 150, 150).width == 150

    # half of 175 is 87, off the grid
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        box(0, 0, 175, 170)


def child_and_parent():
    child = Cell("child")
    child.paint("m1", Rect(100, 0, 300, 50))
    child.paint("li", Rect(120, -40, 160, 20))
    parent = Cell("parent")
    parent.paint("m2", Rect(-50, 500, 50, 600))
    parent.place(child, 1000, 200)
    parent.place(child, -1000, 200, mirrored=True)
    return child, parent


def test_empty_cell_has_no_bbox():
    assert Cell("empty").bbox() is None


def test_bbox_covers_placed_and_mirrored_instances():
    child, parent = child_and_parent()

    assert child.bbox() == Rect(100, -40, 300, 50)
    assert parent.bbox() == Rect(-1300, 160, 1300, 600)


def test_flat_shapes_mirror_then_move():
    _, parent = child_and_parent()

    flat = parent.flat_shapes()
    assert ("m1", Rect(1100, 200, 1300, 250)) in flat
    assert ("m1", Rect(-1300, 200, -1100, 250)) in flat
    assert ("li", Rect(-1160, 160, -1120, 220)) in flat
    assert len(flat) == 5


def test_instance_point_of_a_mirrored_instance():
    _, parent = child_and_parent()
    plain, mirrored = parent.instances

    assert plain.point(150, 30) == (1150, 230)
    assert mirrored.point(150, 30) == (-1150, 230)


def test_subcells_lists_children_first_and_each_once():
    leaf = Cell("leaf")
    leaf.paint("m1", Rect(0, 0, 10, 10))
    middle = Cell("middle")
    middle.place(leaf, 0, 0)
    middle.place(leaf, 100, 0)
    top = Cell("top")
    top.place(middle, 0, 0)
    top.place(leaf, 0, 500, mirrored=True)

    assert list(subcells(top)) == ["leaf", "middle"]


def test_um_writes_three_decimals():
    assert um(0) == "0.000um"
    assert um(-5) == "-0.005um"
    assert um(12345) == "12.345um"


def test_script_places_a_mirrored_instance_with_getcell_h():
    _, parent = child_and_parent()

    lines = cell_script(parent)
    assert "getcell child child 0 0 parent 1.000um 0.200um" in lines
    assert "getcell child h child 0 0 parent -1.000um 0.200um" in lines
    placed = lines.index("getcell child h child 0 0 parent -1.000um 0.200um")
    assert lines[placed - 1] == "box values -1.000um 0.200um -1.000um 0.200um"


def test_script_paints_each_shape_after_its_box():
    child, _ = child_and_parent()

    lines = cell_script(child)
    assert lines[:2] == ["load child -silent", "box values 0 0 0 0"]
    assert lines[2:4] == ["box values 0.100um 0.000um 0.300um 0.050um", "paint m1"]
    assert lines[4:6] == ["box values 0.120um -0.040um 0.160um 0.020um", "paint li"]


def test_script_labels_ports_with_port_make():
    _, parent = child_and_parent()
    parent.label("out", "m2", Rect(-50, 500, 50, 600), port=2)
    parent.label("note", "m2", Rect(-50, 500, 50, 600))

    lines = cell_script(parent)
    labelled = lines.index("label out c m2")
    assert lines[labelled - 1] == "box values -0.050um 0.500um 0.050um 0.600um"
    assert lines[labelled + 1] == "port make 2"
    noted = lines.index("label note c m2")
    assert noted == len(lines) - 1


def test_script_draws_children_first_and_writes_gds_and_lef():
    _, parent = child_and_parent()

    lines = magic_script(parent, "out/gds/parent.gds", "out/lef/parent.lef").splitlines()
    assert lines[0] == "drc off"
    assert lines.index("load child -silent") < lines.index("load parent -silent")
    assert lines.count("load child -silent") == 1
    assert lines[-6:] == [
        "load parent",
        "select top cell",
        "gds compress 0",
        "gds write out/gds/parent.gds",
        "lef write out/lef/parent.lef",
        "quit -noprompt",
    ]


def box_numbers(script):
    for line in script.splitlines():
        if line.startswith("box values"):
            for word in line.split()[2:]:
                yield line, word


@pytest.mark.parametrize("name", ["diffpair_test", "strongarm"])
def test_every_box_value_is_on_the_grid(name, tmp_path):
    cell = registry.load(ROOT / "designs" / f"{name}.yaml")
    module = {"diffpair_test": diffpair, "strongarm": strongarm}[name]
    script = module.layout(cell, tmp_path)

    count = 0
    for line, word in box_numbers(script):
        match = re.fullmatch(r"(-?\d+(\.\d+)?)(um)?", word)
        assert match, line
        assert Decimal(match.group(1)) % Decimal("0.005") == 0, line
        count += 1
    assert count > 100
