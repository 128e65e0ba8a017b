import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from dufpal import centroid
from dufpal.centroid import LI1, MCON, MET1, MET2, MET3, MET4, VIA, VIA2, CentroidError

ROOT = Path(__file__).resolve().parent.parent
DIFFPAIR_DESCRIPTION = ROOT / "designs" / "diffpair_test.yaml"
DIFFPAIR_GDS = ROOT / "build" / "gds" / "diffpair_test.gds"

PITCH_X = 5000
PITCH_Y = 3000
FLOOR_X = 1200
FLOOR_Y = 900
FINGER_PITCH = 580

NETS = {"v": "vss", "s": "s", "f": "f", "g": "g", "a": "E1", "b": "E2", "x": "x"}
NETS.update({str(number): f"s{number}" for number in range(1, 9)})
ROW_NETS = {"D": "source", "A": "gate_a", "B": "gate_b", "C": "clk"}

SINGLE_X = ["vvvvv", "vvvvv", "vvvsv", "vvvvv", "vvvvv"]
SINGLE_Y = ["vvvvv", "vvsvv", "vvvvv", "vvvvv", "vvvvv"]
PAIR = ["vvvvv", "vvvvv", "vfvfv", "vvvvv", "vvvvv"]
TWO_PAIRS = ["vvvvv", "vvgvv", "vfvfv", "vvgvv", "vvvvv"]
EIGHT_SINGLES = ["vvvvv", "v123v", "v4v5v", "v678v", "vvvvv"]
CHECKERBOARD = ["vvvvvv", "vababv", "vbabav", "vababv", "vbabav", "vvvvvv"]

# two arrays side by side with an empty column between them, which share the dummy net as the split DAC's do
TWINS = ["vvvvv.vvvvv", "vvvvv.vvvvv", "vfvfv.vgvgv", "vvvvv.vvvvv", "vvvvv.vvvvv"]
LEFT_WINDOW = (-2500, -1500, 22500, 13500)
RIGHT_WINDOW = (27500, -1500, 52500, 13500)


def paint(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(kdb.Box(left, bottom, right, top))


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(layer[0], 5)).insert(kdb.Text(text, kdb.Trans(kdb.Point(x, y))))


def capacitor_gds(path, drawing, moves=None, labelled=None, broken=(), extra=None):
    """Writes an array as Magic writes one, from a drawing of one letter a unit ('.' empty), top row first.

    Each unit is an li1 floor with mcon and a met1 pad over its centre. A met1 stub
    takes the pad to the unit's own met2 lane in the gap on its right, and each
    net's lanes end on that net's met3 bus below the array. Dummies stack met2 and
    met3 pads on their met1 pad. moves shifts the unit at (row, column) of the
    drawing by (dx, dy) dbu, broken leaves those units without their stub, and
    labelled lists the nets that get a text on met1 (all by default).
    """
    moves = moves or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")

    units = []
    for row, line in enumerate(drawing):
        for column, letter in enumerate(line):
            if letter != ".":
                dx, dy = moves.get((row, column), (0, 0))
                x, y = column * PITCH_X + dx, (len(drawing) - 1 - row) * PITCH_Y + dy
                units.append((NETS[letter], x, y, (row, column) in broken))
    order = sorted({net for net, *_ in units})

    lanes = {net: [] for net in order}
    for net, x, y, cut in units:
        lane = x + FLOOR_X + 200 + 200 * order.index(net)
        bus = -2000 - 400 * order.index(net)
        paint(layout, cell, LI1, x - FLOOR_X, y - FLOOR_Y, x + FLOOR_X, y + FLOOR_Y)
        paint(layout, cell, MCON, x - 85, y - 85, x + 85, y + 85)
        paint(layout, cell, MET1, x - 400, y - 400, x + 400, y + 400)
        if not cut:
            paint(layout, cell, MET1, x, y - 50, lane + 50, y + 50)
        paint(layout, cell, VIA, lane - 50, y - 50, lane + 50, y + 50)
        paint(layout, cell, MET2, lane - 50, bus - 50, lane + 50, y + 50)
        paint(layout, cell, VIA2, lane - 50, bus - 50, lane + 50, bus + 50)
        lanes[net].append(lane)
        if net == "vss":
            paint(layout, cell, VIA, x - 50, y - 50, x + 50, y + 50)
            paint(layout, cell, MET2, x - 400, y - 400, x + 400, y + 400)
            paint(layout, cell, VIA2, x - 50, y - 50, x + 50, y + 50)
            paint(layout, cell, MET3, x - 400, y - 400, x + 400, y + 400)

    # one met3 bus per net below the array
    for index, net in enumerate(order):
        bus = -2000 - 400 * index
        paint(layout, cell, MET3, min(lanes[net]) - 50, bus - 50, max(lanes[net]) + 50, bus + 50)

    for net in order if labelled is None else labelled:
        _, x, y, _ = next(unit for unit in units if unit[0] == net)
        label(layout, cell, MET1, net, x, y)
    if extra:
        extra(layout, cell)
    layout.write(str(path))
    return path


def row_gds(path, pattern):
    """Writes one row of gates on a diffusion strip, a letter a gate (D a dummy on source, A, B).

    Each net's poly fingers reach down to a licon, li1 and mcon stack on that net's
    own met1 bus below the strip.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    paint(layout, cell, centroid.DIFFUSION, -400, 0, (len(pattern) - 1) * FINGER_PITCH + 400, 1000)
    order = sorted(set(pattern))
    for index, letter in enumerate(order):
        landing = -600 - 600 * index
        xs = [place * FINGER_PITCH for place, gate in enumerate(pattern) if gate == letter]
        for x in xs:
            paint(layout, cell, centroid.POLY, x - 75, landing - 150, x + 75, 1130)
            paint(layout, cell, centroid.POLY, x - 150, landing - 150, x + 150, landing + 150)
            paint(layout, cell, centroid.LICON, x - 85, landing - 85, x + 85, landing + 85)
            paint(layout, cell, LI1, x - 120, landing - 120, x + 120, landing + 120)
            paint(layout, cell, MCON, x - 85, landing - 85, x + 85, landing + 85)
        paint(layout, cell, MET1, xs[0] - 150, landing - 150, xs[-1] + 150, landing + 150)
        label(layout, cell, MET1, ROW_NETS[letter], xs[0], landing)
    layout.write(str(path))
    return path


def check_array(tmp_path, drawing, groups, **options):
    return centroid.check(capacitor_gds(tmp_path / "array.gds", drawing, **options), "capacitor", groups, "vss")


def diffpair_gds():
    if not DIFFPAIR_GDS.is_file():
        pytest.fail(f"{DIFFPAIR_GDS} is missing; `make views` builds it")
    return DIFFPAIR_GDS


# singletons and the one-pitch bound


def test_singleton_at_one_pitch_passes_in_x(tmp_path):
    assert check_array(tmp_path, SINGLE_X, ["s"]) == []


def test_singleton_one_dbu_past_one_pitch_fails_in_x(tmp_path):
    problems = check_array(tmp_path, SINGLE_X, ["s"], moves={(2, 3): (1, 0)})

    assert problems == ["s: its unit lies 5001, 0 dbu from the array centroid, beyond one pitch (5000, 3000 dbu)"]


def test_singleton_at_one_pitch_passes_in_y(tmp_path):
    assert check_array(tmp_path, SINGLE_Y, ["s"]) == []


def test_singleton_one_dbu_past_one_pitch_fails_in_y(tmp_path):
    problems = check_array(tmp_path, SINGLE_Y, ["s"], moves={(1, 2): (0, 1)})

    assert problems == ["s: its unit lies 0, 3001 dbu from the array centroid, beyond one pitch (5000, 3000 dbu)"]


def test_singleton_moved_one_dbu_inwards_passes(tmp_path):
    assert check_array(tmp_path, SINGLE_X, ["s"], moves={(2, 3): (-1, 0)}) == []


def test_eight_singletons_around_the_centre_pass(tmp_path):
    # the corners lie one pitch off on both axes, which a distance taken along the diagonal would refuse
    assert check_array(tmp_path, EIGHT_SINGLES, [f"s{number}" for number in range(1, 9)]) == []


# groups of two or more units


@pytest.mark.parametrize("axis", ["x", "y"])
def test_pair_on_the_centroid_passes_and_one_dbu_off_passes(tmp_path, axis):
    shift = (2, 0) if axis == "x" else (0, 2)

    assert check_array(tmp_path, PAIR, ["f"]) == []
    assert check_array(tmp_path, PAIR, ["f"], moves={(2, 3): shift}) == []


@pytest.mark.parametrize(
    "shift, offset",
    [((3, 0), "1.5, 0"), ((4, 0), "2, 0"), ((0, 3), "0, 1.5"), ((0, 4), "0, 2")],
    ids=["x_by_1.5", "x_by_2", "y_by_1.5", "y_by_2"],
)
def test_pair_more_than_one_dbu_off_the_centroid_fails(tmp_path, shift, offset):
    problems = check_array(tmp_path, PAIR, ["f"], moves={(2, 3): shift})

    assert problems == [
        f"f: the centroid of its 2 units lies {offset} dbu from the array centroid, beyond the 1 dbu allowed"
    ]


@pytest.mark.parametrize("f_shift, g_shift", [(4, 6), (6, 4)], ids=["f_nearer", "g_nearer"])
def test_unequal_offsets_of_two_groups_are_both_reported(tmp_path, f_shift, g_shift):
    moves = {(2, 3): (f_shift, 0), (1, 2): (0, g_shift)}

    problems = check_array(tmp_path, TWO_PAIRS, ["f", "g"], moves=moves)

    assert problems == [
        f"f: the centroid of its 2 units lies {f_shift // 2}, 0 dbu from the array centroid, beyond the 1 dbu allowed",
        f"g: the centroid of its 2 units lies 0, {g_shift // 2} dbu from the array centroid, beyond the 1 dbu allowed",
    ]


def test_checkerboard_of_e1_and_e2_passes(tmp_path):
    assert check_array(tmp_path, CHECKERBOARD, ["E1", "E2"]) == []


def test_adjacent_e1_and_e2_units_swapped_fail(tmp_path):
    swapped = list(CHECKERBOARD)
    swapped[1] = "vbaabv"

    problems = check_array(tmp_path, swapped, ["E1", "E2"])

    assert problems == [
        "E1: the centroid of its 8 units lies 625, 0 dbu from the array centroid, beyond the 1 dbu allowed",
        "E2: the centroid of its 8 units lies -625, 0 dbu from the array centroid, beyond the 1 dbu allowed",
    ]


# dummy ring


@pytest.mark.parametrize("row, column, place", [(2, 0, "(0, 6) um"), (0, 4, "(20, 12) um")], ids=["side", "corner"])
def test_ring_with_one_dummy_missing_fails(tmp_path, row, column, place):
    drawing = list(PAIR)
    drawing[row] = drawing[row][:column] + "." + drawing[row][column + 1 :]

    assert check_array(tmp_path, drawing, ["f"]) == [f"dummy ring: no dummy at {place}"]


@pytest.mark.parametrize("layer", [MET1, MET2, MET3], ids=["met1", "met2", "met3"])
def test_dummy_with_metal_of_another_net_over_its_floor_fails(tmp_path, layer):
    def plate(layout, cell):
        paint(layout, cell, layer, -1100, 12500, -500, 12800)
        label(layout, cell, layer, "top", -800, 12650)

    problems = check_array(tmp_path, PAIR, ["f"], extra=plate)

    name = centroid.LAYER_NAMES[layer]
    assert problems == [f"dummy at (0, 12) um: {name} over its floor lies on net top"]


def test_met4_of_another_net_over_a_dummy_passes(tmp_path):
    def strap(layout, cell):
        paint(layout, cell, MET4, -1100, 12500, 21100, 12800)
        label(layout, cell, MET4, "top", -800, 12650)

    assert check_array(tmp_path, PAIR, ["f"], extra=strap) == []


def test_group_units_on_the_ring_fail(tmp_path):
    drawing = ["vvvvv", "vvvvv", "fvvvf", "vvvvv", "vvvvv"]

    problems = check_array(tmp_path, drawing, ["f"])

    assert problems == [
        "dummy ring: no dummy at (0, 6) um",
        "dummy ring: no dummy at (20, 6) um",
        "dummy ring: a unit of net f lies on the ring at (0, 6) um",
        "dummy ring: a unit of net f lies on the ring at (20, 6) um",
    ]


# nets and labels


def test_unit_cut_from_its_route_is_seen(tmp_path):
    problems = check_array(tmp_path, PAIR, ["f"], broken={(2, 3)})

    assert problems == [
        "the unit at (15, 6) um lies on an unlabelled net, which is neither a listed group nor the dummy net"
    ]


def test_unit_on_an_unlisted_net_fails(tmp_path):
    drawing = ["vvvvv", "vvvvv", "vfxfv", "vvvvv", "vvvvv"]

    problems = check_array(tmp_path, drawing, ["f"])

    assert problems == ["the unit at (10, 6) um lies on net x, which is neither a listed group nor the dummy net"]


def test_missing_group_label_fails(tmp_path):
    problems = check_array(tmp_path, SINGLE_X, ["s"], labelled=["vss"])

    assert problems == [
        "s has no label in the layout",
        "the unit at (15, 6) um lies on an unlabelled net, which is neither a listed group nor the dummy net",
        "s holds no unit",
    ]


def test_missing_dummy_label_fails(tmp_path):
    problems = check_array(tmp_path, SINGLE_X, ["s"], labelled=["s"])

    assert problems[0] == "vss has no label in the layout"
    assert problems[-1] == "dummy ring not checked, because vss has no label"


def test_label_on_no_shape_fails(tmp_path):
    def stray(layout, cell):
        label(layout, cell, MET1, "vss", 50000, 50000)

    problems = check_array(tmp_path, SINGLE_X, ["s"], extra=stray)

    assert problems == ["label vss at (50, 50) um lies on no met1 shape"]


def test_group_with_no_unit_fails(tmp_path):
    def wire(layout, cell):
        paint(layout, cell, MET1, 30000, 0, 31000, 200)
        label(layout, cell, MET1, "g", 30500, 100)

    assert check_array(tmp_path, SINGLE_X, ["s", "g"], extra=wire) == ["g holds no unit"]


def test_two_group_labels_on_one_net_fail(tmp_path):
    def short(layout, cell):
        label(layout, cell, MET1, "g", 15000, 6000)

    problems = check_array(tmp_path, PAIR, ["f", "g"], extra=short)

    assert "labels f, g lie on one net" in problems
    assert "g holds no unit" in problems


# pitch


def units_at(places):
    net = centroid.Net({})
    return [centroid.Unit(kdb.Box(x - 100, y - 100, x + 100, y + 100), net) for x, y in places]


def test_pitch_holds_when_one_unit_moves_by_one_dbu():
    grid = [(column * PITCH_X, row * PITCH_Y) for row in range(3) for column in range(3)]
    moved = [(x + 1, y) if (x, y) == (PITCH_X, PITCH_Y) else (x, y) for x, y in grid]

    assert centroid.pitch(units_at(grid), "x") == 2 * PITCH_X
    assert centroid.pitch(units_at(moved), "x") == 2 * PITCH_X
    assert centroid.pitch(units_at(moved), "y") == 2 * PITCH_Y


@pytest.mark.parametrize("places", [[0, 10, 20, 40], [0, 20, 30, 40]], ids=["frequent_first", "frequent_last"])
def test_most_frequent_spacing_is_the_pitch_in_either_order(places):
    assert centroid.pitch(units_at([(x, 0) for x in places]), "x") == 20


def test_pitch_tie_is_undecided():
    with pytest.raises(ValueError, match="x pitch is undecided between spacings of 10, 20 dbu"):
        centroid.pitch(units_at([(0, 0), (10, 0), (30, 0)]), "x")


def test_pitch_without_two_units_on_a_line_is_not_found():
    with pytest.raises(ValueError, match="no two units share a column"):
        centroid.pitch(units_at([(0, 0), (10, 0)]), "y")


# windows


def check_twin(tmp_path, groups, window, **options):
    return centroid.check(capacitor_gds(tmp_path / "twins.gds", TWINS, **options), "capacitor", groups, "vss", window=window)


def test_each_of_two_arrays_passes_in_its_own_window(tmp_path):
    assert check_twin(tmp_path, ["f"], LEFT_WINDOW) == []
    assert check_twin(tmp_path, ["g"], RIGHT_WINDOW) == []


def test_two_arrays_checked_as_one_fail(tmp_path):
    problems = centroid.check(capacitor_gds(tmp_path / "twins.gds", TWINS), "capacitor", ["f", "g"], "vss")

    assert "dummy ring: no dummy at (25, 0) um" in problems


@pytest.mark.parametrize(
    "moved, failing, passing",
    [((2, 3), ("f", LEFT_WINDOW), ("g", RIGHT_WINDOW)), ((2, 9), ("g", RIGHT_WINDOW), ("f", LEFT_WINDOW))],
    ids=["left_array_off", "right_array_off"],
)
def test_a_unit_moved_in_one_array_fails_that_array_alone(tmp_path, moved, failing, passing):
    moves = {moved: (4, 0)}

    problems = check_twin(tmp_path, [failing[0]], failing[1], moves=moves)

    assert problems == [
        f"{failing[0]}: the centroid of its 2 units lies 2, 0 dbu from the array centroid, beyond the 1 dbu allowed"
    ]
    assert check_twin(tmp_path, [passing[0]], passing[1], moves=moves) == []


def test_a_window_that_touches_the_next_array_passes_and_one_that_overlaps_it_by_1_nm_fails(tmp_path):
    # the right array's first floors begin at x = 28.8 um
    touching = (-2500, -1500, 28800, 13500)
    overlapping = (-2500, -1500, 28801, 13500)

    assert check_twin(tmp_path, ["f"], touching) == []
    assert "dummy ring: no dummy at (25, 0) um" in check_twin(tmp_path, ["f"], overlapping)


def test_a_window_with_no_unit_fails(tmp_path):
    problems = check_twin(tmp_path, ["f"], (60000, 0, 70000, 10000))

    assert problems[-1] == "array holds no unit within the window from (60, 0) um to (70, 10) um"


@pytest.mark.parametrize("window", [(22500, -1500, -2500, 13500), (-2500, 0, 22500, 0)], ids=["reversed", "flat"])
def test_an_empty_window_raises(tmp_path, window):
    with pytest.raises(CentroidError, match="is empty"):
        check_twin(tmp_path, ["f"], window)


# transistor rows


def test_diffpair_test_instance_passes():
    assert centroid.check(diffpair_gds(), "transistor", ["gate_a", "gate_b"], "source") == []


def test_diffpair_dummy_gates_lie_on_source():
    problems = centroid.check(diffpair_gds(), "transistor", ["gate_a", "gate_b"], "vss")

    assert "the first gate of the row, at (-2.61, 2.23) um, lies on net source, not on vss" in problems
    assert "the last gate of the row, at (2.61, 2.23) um, lies on net source, not on vss" in problems


def test_synthetic_row_on_the_centroid_passes(tmp_path):
    path = row_gds(tmp_path / "row.gds", "DABBAD")

    assert centroid.check(path, "transistor", ["gate_a", "gate_b"], "source") == []


def test_synthetic_row_abab_fails(tmp_path):
    path = row_gds(tmp_path / "row.gds", "DABABD")

    assert centroid.check(path, "transistor", ["gate_a", "gate_b"], "source") == [
        "gate_a: the centroid of its 2 units lies -290, 0 dbu from the array centroid, beyond the 1 dbu allowed",
        "gate_b: the centroid of its 2 units lies 290, 0 dbu from the array centroid, beyond the 1 dbu allowed",
    ]


def test_row_without_dummies_fails(tmp_path):
    path = row_gds(tmp_path / "row.gds", "ABBA")

    assert centroid.check(path, "transistor", ["gate_a", "gate_b"], "source") == [
        "source has no label in the layout",
        "dummy ring not checked, because source has no label",
    ]


def test_other_devices_of_a_block_are_left_out_only_in_block_mode(tmp_path):
    path = row_gds(tmp_path / "row.gds", "CCDABBADC")

    assert centroid.check(path, "transistor", ["gate_a", "gate_b"], "source", block=True) == []
    problems = centroid.check(path, "transistor", ["gate_a", "gate_b"], "source")
    assert "3 units at (0, 0.5) um, (0.58, 0.5) um, (4.64, 0.5) um lie on net clk, which is neither a listed group nor the dummy net" in problems


def test_a_group_off_the_centroid_of_a_block_still_fails(tmp_path):
    path = row_gds(tmp_path / "row.gds", "CDABABDCC")

    problems = centroid.check(path, "transistor", ["gate_a", "gate_b"], "source", block=True)

    assert problems == [
        "gate_a: the centroid of its 2 units lies -290, 0 dbu from the array centroid, beyond the 1 dbu allowed",
        "gate_b: the centroid of its 2 units lies 290, 0 dbu from the array centroid, beyond the 1 dbu allowed",
    ]


@pytest.mark.parametrize(
    "pattern, end",
    [("DABBAB", "the last gate of the row, at (2.9, 0.5) um"), ("BABBAD", "the first gate of the row, at (0, 0.5) um")],
    ids=["last", "first"],
)
def test_row_ending_on_a_group_gate_fails(tmp_path, pattern, end):
    path = row_gds(tmp_path / "row.gds", pattern)

    problems = centroid.check(path, "transistor", ["gate_a", "gate_b"], "source")

    assert problems[-1] == f"{end}, lies on net gate_b, not on source"


# inputs that can't be checked


def unreadable(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif kind == "garbled_after_header":
        path.write_bytes(centroid.GDS_HEADER + random.Random(2).randbytes(4096))
    elif kind == "truncated":
        whole = capacitor_gds(tmp_path / "whole.gds", PAIR).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    return path


UNREADABLE = {
    "missing": "does not exist",
    "empty": "is empty",
    "garbled": "is not a GDS file",
    "garbled_after_header": "can't be read",
    "truncated": "can't be read",
}


@pytest.mark.parametrize("kind", list(UNREADABLE))
def test_unreadable_gds_raises(tmp_path, kind):
    with pytest.raises(CentroidError, match=UNREADABLE[kind]):
        centroid.check(unreadable(tmp_path, kind), "capacitor", ["f"], "vss")


def test_missing_cell_raises(tmp_path):
    path = capacitor_gds(tmp_path / "array.gds", PAIR)

    with pytest.raises(CentroidError, match="holds no cell nope"):
        centroid.check(path, "capacitor", ["f"], "vss", cell="nope")


def test_unknown_kind_raises(tmp_path):
    with pytest.raises(CentroidError, match="'resistor' is not one of capacitor, transistor"):
        centroid.check(capacitor_gds(tmp_path / "array.gds", PAIR), "resistor", ["f"], "vss")


# command


def test_command_passes_the_diffpair_test_instance():
    result = subprocess.run(
        [sys.executable, "-m", "dufpal.centroid", str(DIFFPAIR_DESCRIPTION), str(diffpair_gds())],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )

    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid: PASS diffpair_test"


@pytest.mark.parametrize("kind", list(UNREADABLE))
def test_command_fails_on_an_unreadable_gds(tmp_path, capsys, kind):
    assert centroid.main([str(DIFFPAIR_DESCRIPTION), str(unreadable(tmp_path, kind))]) == 1

    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("centroid: ERROR diffpair_test: ") and UNREADABLE[kind] in last


def test_command_fails_on_a_gds_without_the_cell(tmp_path, capsys):
    path = capacitor_gds(tmp_path / "array.gds", PAIR)

    assert centroid.main([str(DIFFPAIR_DESCRIPTION), str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("holds no cell diffpair_test")


def test_command_fails_on_a_generator_without_centroid_groups(capsys):
    gds = ROOT / "build" / "gds" / "unit_capacitor.gds"

    assert centroid.main([str(ROOT / "designs" / "unit_capacitor.yaml"), str(gds)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == "centroid: ERROR unit_capacitor: generator fringe names no centroid groups"


def test_command_fails_on_a_missing_label(tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(diffpair_gds()))
    texts = layout.top_cell().shapes(layout.find_layer(69, 5))
    texts.erase(next(shape for shape in texts.each() if shape.is_text() and shape.text.string == "gate_b"))
    path = tmp_path / "diffpair_test.gds"
    layout.write(str(path))

    assert centroid.main([str(DIFFPAIR_DESCRIPTION), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "gate_b has no label in the layout" in lines
    assert lines[-1].startswith("centroid: FAIL diffpair_test: ") and lines[-1].endswith(" problems")
