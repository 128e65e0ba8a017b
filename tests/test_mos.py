import itertools
import math

import pytest

from dufpal import mos
from dufpal import rules as r
from dufpal.blocks import strongarm
from dufpal.design import DesignError
from dufpal.geometry import Rect
from dufpal.primitives import diffpair

# kind, w and l in um, fingers
DEVICES = [
    ("nfet", 1.0, 0.15, 1),
    ("nfet", 0.42, 0.15, 2),
    ("nfet", 1.0, 0.3, 4),
    ("pfet", 0.42, 0.15, 3),
    ("pfet", 5.0, 1.0, 8),
]

# kind, w and l in um, pattern, dummies
PAIRS = [
    ("nfet", 1.0, 0.3, "ABBA", 1),
    ("nfet", 0.42, 0.15, "ABBA", 0),
    ("nfet", 0.42, 0.15, "ABBA", 1),
    ("pfet", 1.0, 0.15, "BAAB", 1),
    ("nfet", 2.0, 0.5, "ABBAABBA", 1),
    ("pfet", 0.42, 0.15, "AABBBBAA", 0),
]

# two or more dummies on a side put neighbouring dummy ties closer than the rules allow
TWO_DUMMIES = [
    ("nfet", 1.0, 0.3, "ABBA", 2),
    ("nfet", 1.0, 0.15, "ABBA", 2),
]

STRIP = r.CONTACT + 2 * r.CONTACT_GATE_SPACE
END = r.snap(max(r.DIFF_GATE_EXTENSION, r.CONTACT_GATE_SPACE + r.CONTACT + r.CONTACT_DIFF_ENCLOSURE))
CONTACT_LAYERS = {"nfet": "ndc", "pfet": "pdc"}
DIFF_LAYERS = {"nfet": "ndiff", "pfet": "pdiff"}


def device_id(case):
    return "-".join(str(value) for value in case)


def shapes(cell, layer):
    return [rect for name, rect in cell.shapes if name == layer]


def diffusion(cell, kind):
    (rect,) = shapes(cell, DIFF_LAYERS[kind])
    return rect


def gates(cell, kind):
    """Poly rectangles that cross the whole diffusion, left to right."""
    diff = diffusion(cell, kind)
    found = [rect for rect in shapes(cell, "poly") if rect.bottom < diff.bottom and rect.top > diff.top]
    return sorted(found, key=lambda rect: rect.left)


def gap(first, second):
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return math.hypot(dx, dy)


def pieces(rects):
    """Groups rectangles that touch or overlap into connected pieces."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in itertools.combinations(range(len(rects)), 2):
        if gap(rects[first], rects[second]) == 0:
            parent[root(first)] = root(second)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return list(groups.values())


def closest_pieces(cell, layer):
    """Smallest distance between two separate pieces of a layer, or None with fewer than two pieces."""
    found = pieces(shapes(cell, layer))
    distances = [
        min(gap(first, second) for first in one for second in other)
        for one, other in itertools.combinations(found, 2)
    ]
    return min(distances) if distances else None


def transistor(case):
    return mos.transistor(*case)


def pair(case):
    return diffpair.draw(*case)


def drawn(case):
    return transistor(case) if isinstance(case[3], int) else pair(case)


def gate_count(case):
    if isinstance(case[3], int):
        return case[3]
    return diffpair.FINGERS_PER_UNIT * len(case[3]) + 2 * case[4]


# pins


@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_transistor_has_an_up_pin_per_strip_and_one_gate_pin_down(case):
    cell = transistor(case)
    fingers = case[3]

    up = [pin for pin in cell.pins if pin.side == "up"]
    down = [pin for pin in cell.pins if pin.side == "down"]
    assert [pin.terminal for pin in up] == ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    assert [pin.terminal for pin in down] == ["g"]
    assert all(pin.y == cell.extent.top for pin in up)
    assert down[0].y == cell.extent.bottom

    contacts = sorted(shapes(cell, CONTACT_LAYERS[case[0]]), key=lambda rect: rect.left)
    assert [pin.x for pin in up] == [(rect.left + rect.right) // 2 for rect in contacts]


@pytest.mark.parametrize("case", PAIRS + TWO_DUMMIES, ids=device_id)
def test_pair_has_an_up_pin_per_strip_with_its_terminal(case):
    cell = pair(case)
    _, regions = diffpair.finger_plan(case[3], case[4])

    up = [pin for pin in cell.pins if pin.side == "up"]
    assert [pin.terminal for pin in up] == regions
    assert all(pin.y == cell.extent.top for pin in up)
    assert [pin.x for pin in up] == sorted(pin.x for pin in up)


@pytest.mark.parametrize("case", PAIRS + TWO_DUMMIES, ids=device_id)
def test_pair_has_a_gate_pin_under_every_drain_of_its_own_side(case):
    cell = pair(case)
    pattern = case[3]

    drains = {side: {pin.x for pin in cell.pins if pin.terminal == f"drain_{side}"} for side in "ab"}
    for side in "ab":
        under = [pin for pin in cell.pins if pin.terminal == f"gate_{side}"]
        assert all(pin.side == "down" and pin.y == cell.extent.bottom for pin in under)
        assert sorted(pin.x for pin in under) == sorted(drains[side])
        assert len(under) == pattern.count(side.upper())
    assert len(drains["a"]) == len(drains["b"])


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_pins_and_extent_are_on_the_grid(case):
    cell = drawn(case)

    for pin in cell.pins:
        assert pin.x % r.GRID == 0 and pin.y % r.GRID == 0, pin
    extent = cell.extent
    assert all(value % r.GRID == 0 for value in (extent.left, extent.bottom, extent.right, extent.top))
    assert extent.union(cell.bbox()) == extent


# diffusion and gates


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_diffusion_length_follows_the_finger_count(case):
    cell = drawn(case)
    count = gate_count(case)
    w, l = r.nm(case[1]), r.nm(case[2])

    assert diffusion(cell, case[0]) == Rect(0, 0, 2 * END + count * l + (count - 1) * STRIP, w)
    assert [rect.width for rect in gates(cell, case[0])] == [l] * count


def test_diffusion_length_of_one_minimum_finger():
    cell = mos.transistor("nfet", 1.0, 0.15, 1)

    assert diffusion(cell, "nfet").width == 680


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_every_shape_is_on_the_grid(case):
    cell = drawn(case)

    for layer, rect in cell.shapes:
        for value in (rect.left, rect.bottom, rect.right, rect.top):
            assert value % r.GRID == 0, (layer, rect)


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_diffusion_extends_past_the_outer_gates_and_gates_past_the_diffusion(case):
    cell = drawn(case)
    diff = diffusion(cell, case[0])
    found = gates(cell, case[0])

    assert found[0].left - diff.left >= r.DIFF_GATE_EXTENSION
    assert diff.right - found[-1].right >= r.DIFF_GATE_EXTENSION
    assert all(rect.top - diff.top >= r.POLY_ENDCAP for rect in found)
    assert all(diff.bottom - rect.bottom >= r.POLY_ENDCAP for rect in found)


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_contacts_keep_the_gate_spacing_and_sit_inside_the_diffusion(case):
    cell = drawn(case)
    diff = diffusion(cell, case[0])
    found = gates(cell, case[0])
    contacts = shapes(cell, CONTACT_LAYERS[case[0]])

    spacings = [gap(contact, gate) for contact in contacts for gate in found]
    assert min(spacings) == r.CONTACT_GATE_SPACE
    for contact in contacts:
        assert contact.width == r.CONTACT
        assert contact.left - diff.left >= r.CONTACT_DIFF_ENCLOSURE
        assert diff.right - contact.right >= r.CONTACT_DIFF_ENCLOSURE
        assert contact.bottom - diff.bottom >= r.CONTACT_DIFF_ENCLOSURE_END
        assert diff.top - contact.top >= r.CONTACT_DIFF_ENCLOSURE_END


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_poly_contacts_keep_clear_of_the_diffusion(case):
    cell = drawn(case)
    diff = diffusion(cell, case[0])
    limit = r.POLY_CONTACT_DIFF_SPACE if case[0] == "nfet" else r.POLY_CONTACT_PDIFF_SPACE

    for contact in shapes(cell, "pc"):
        assert gap(contact, diff) >= limit


# metal and poly spacing


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_met1_columns_of_neighbouring_strips_are_apart(case):
    cell = drawn(case)
    columns = sorted((rect for rect in shapes(cell, "m1") if rect.top == cell.extent.top), key=lambda rect: rect.left)

    assert len(columns) == gate_count(case) + 1
    for left, right in zip(columns, columns[1:]):
        assert right.left - left.right >= r.M1_SPACE
    assert all(column.width >= r.M1_WIDTH for column in columns)


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_met1_pieces_are_apart(case):
    cell = drawn(case)

    assert closest_pieces(cell, "m1") >= r.M1_SPACE
    assert len(pieces(shapes(cell, "m1"))) == len(cell.pins)


@pytest.mark.parametrize("case", DEVICES + PAIRS, ids=device_id)
def test_every_mcon_is_enclosed_by_met1(case):
    cell = drawn(case)
    metal = shapes(cell, "m1")

    for mcon in shapes(cell, "mcon"):
        enclosing = [
            rect
            for rect in metal
            if rect.left <= mcon.left and rect.right >= mcon.right and rect.bottom <= mcon.bottom and rect.top >= mcon.top
        ]
        assert enclosing, mcon
        rect = enclosing[0]
        sides = (mcon.left - rect.left, rect.right - mcon.right, mcon.bottom - rect.bottom, rect.top - mcon.top)
        assert min(sides) >= r.M1_MCON_ENCLOSURE
        assert min(sides[:2]) >= r.M1_MCON_ENCLOSURE_END or min(sides[2:]) >= r.M1_MCON_ENCLOSURE_END


@pytest.mark.parametrize("case", PAIRS, ids=device_id)
def test_poly_of_the_two_pair_sides_and_the_dummies_is_apart(case):
    cell = pair(case)

    letters, _ = diffpair.finger_plan(case[3], case[4])
    runs = [letter for index, letter in enumerate(letters) if letter == "D" or index == 0 or letters[index - 1] != letter]
    assert len(pieces(shapes(cell, "poly"))) == len(runs)
    assert closest_pieces(cell, "poly") >= r.POLY_SPACE


@pytest.mark.parametrize("case", PAIRS, ids=device_id)
def test_li_pieces_of_the_pair_are_apart(case):
    cell = pair(case)

    assert closest_pieces(cell, "li") >= r.LI_SPACE


@pytest.mark.parametrize("case", DEVICES, ids=device_id)
def test_li_and_poly_pieces_of_a_transistor_are_apart(case):
    cell = transistor(case)

    assert closest_pieces(cell, "li") >= r.LI_SPACE
    assert len(pieces(shapes(cell, "poly"))) == 1


@pytest.mark.parametrize("case", TWO_DUMMIES, ids=device_id)
def test_li_of_neighbouring_dummies_is_apart(case):
    cell = pair(case)

    assert closest_pieces(cell, "li") >= r.LI_SPACE


def test_poly_pads_of_neighbouring_dummies_are_apart_at_minimum_length():
    cell = pair(("nfet", 1.0, 0.15, "ABBA", 2))

    assert closest_pieces(cell, "poly") >= r.POLY_SPACE


def test_poly_pads_of_neighbouring_dummies_are_apart_at_long_length():
    cell = pair(("nfet", 1.0, 0.3, "ABBA", 2))

    assert closest_pieces(cell, "poly") >= r.POLY_SPACE


# names


@pytest.mark.parametrize("first, second", [(0.42, 0.425), (1.0, 1.003)])
def test_two_widths_never_share_a_cell_name(first, second):
    one = mos.transistor("nfet", first, 0.15, 1)
    other = mos.transistor("nfet", second, 0.15, 1)

    assert diffusion(one, "nfet") != diffusion(other, "nfet")
    assert one.name != other.name


def test_names_carry_kind_size_and_fingers():
    assert mos.transistor("pfet", 0.42, 0.15, 3).name == "pfet_w420_l150_f3"
    assert diffpair.draw("nfet", 1.0, 0.3, "ABBA", 1).name == "diffpair_nfet_w1000_l300_abba_d1"


# sizes past the limits


@pytest.mark.parametrize("schema", [diffpair.SCHEMA["l"], strongarm.DEVICE["l"], strongarm.PAIR["l"]])
def test_length_under_the_poly_width_is_refused_by_the_schema(schema):
    assert schema.check("case.yaml", "l", 0.15) == 0.15
    with pytest.raises(DesignError, match="below the smallest allowed value 0.15"):
        schema.check("case.yaml", "l", 0.145)


def test_drawing_does_not_refuse_a_length_under_the_poly_width():
    cell = mos.transistor("nfet", 1.0, 0.145, 2)

    assert [rect.width for rect in gates(cell, "nfet")] == [145, 145]
    assert 145 < r.POLY_WIDTH


def test_narrowest_width_that_holds_a_full_contact():
    smallest = r.CONTACT + 2 * r.CONTACT_DIFF_ENCLOSURE_END

    full = mos.transistor("nfet", smallest / 1000, 0.15, 1)
    assert {rect.height for rect in shapes(full, "ndc")} == {r.CONTACT}

    # one grid step narrower is still drawn, with contacts shorter than licon.1
    short = mos.transistor("nfet", (smallest - r.GRID) / 1000, 0.15, 1)
    assert {rect.height for rect in shapes(short, "ndc")} == {r.CONTACT - r.GRID}


def test_width_that_leaves_no_room_for_a_contact_is_refused():
    with pytest.raises(ValueError, match="is empty"):
        mos.transistor("nfet", 2 * r.CONTACT_DIFF_ENCLOSURE_END / 1000, 0.15, 1)


def test_zero_fingers_draw_a_strip_without_gate():
    assert strongarm.DEVICE["fingers"].minimum == 1

    cell = mos.transistor("nfet", 1.0, 0.15, 0)
    assert gates(cell, "nfet") == []
    assert [pin.terminal for pin in cell.pins] == ["s"]


def test_sizes_off_the_grid_are_snapped():
    cell = mos.transistor("nfet", 1.003, 0.152, 1)

    assert diffusion(cell, "nfet").height == 1005
    assert [rect.width for rect in gates(cell, "nfet")] == [150]


# taps


@pytest.mark.parametrize("kind, layers", [("ptap", ("psd", "psc")), ("ntap", ("nsd", "nsc"))])
def test_tap_has_one_up_pin_over_its_contact(kind, layers):
    cell = mos.tap(kind, 500)

    (pin,) = cell.pins
    (contact,) = shapes(cell, layers[1])
    (diff,) = shapes(cell, layers[0])
    assert (pin.terminal, pin.side, pin.y) == ("tap", "up", cell.extent.top)
    assert pin.x == (contact.left + contact.right) // 2
    assert diff.height == 500
    assert contact.bottom - diff.bottom >= r.TAP_CONTACT_ENCLOSURE_END
    assert diff.top - contact.top >= r.TAP_CONTACT_ENCLOSURE_END
    assert contact.left - diff.left >= r.CONTACT_DIFF_ENCLOSURE


def test_short_tap_grows_to_hold_its_contact():
    smallest = r.CONTACT + 2 * r.TAP_CONTACT_ENCLOSURE_END

    cell = mos.tap("ptap", smallest - 100)
    (diff,) = shapes(cell, "psd")
    (contact,) = shapes(cell, "psc")
    assert diff.height == smallest
    assert contact.height == r.CONTACT
    assert cell.name == f"ptap_h{mos.length_code(smallest / 1000)}"
