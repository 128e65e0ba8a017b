import math
from pathlib import Path

import pytest

from dufpal import layout as rows
from dufpal import mos, registry
from dufpal import rules as r
from dufpal.design import DesignError
from dufpal.geometry import Cell, Rect
from dufpal.primitives import diffpair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "designs"
LIMIT = r.LATCHUP_TAP_DISTANCE

DESCRIPTIONS = [
    ROOT / "designs" / "diffpair_test.yaml",
    CASES / "diffpair_pfet.yaml",
    CASES / "diffpair_long_nfet.yaml",
]

LEFT_TAP = Rect(-170, 0, 0, 170)


def strip(length, taps, diffusion="ndiff", contact="psc"):
    cell = Cell("case")
    cell.paint(diffusion, Rect(0, 0, length, 500))
    for rect in taps:
        cell.paint(contact, rect)
    return cell


def assembled(path):
    design = registry.load(path)
    top, row = diffpair.assemble(design)
    return design, top, row


def description(device="nfet", w=1.0, l=0.3, pattern="ABBA", dummies=1, cell="case"):
    return {"cell": cell, "device": device, "w": w, "l": l, "pattern": pattern, "dummies": dummies, "path": "case.yaml"}


# measuring the distance to the taps


def test_diffusion_at_the_limit_passes():
    cell = strip(LIMIT, [LEFT_TAP])

    assert diffpair.farthest_from_tap(cell, "nfet") == LIMIT
    assert diffpair.check_taps(cell, "nfet") == LIMIT


def test_diffusion_one_grid_step_past_the_limit_fails():
    cell = strip(LIMIT + r.GRID, [LEFT_TAP])

    assert diffpair.farthest_from_tap(cell, "nfet") == LIMIT + r.GRID
    with pytest.raises(diffpair.TapError, match="15.005 um from the nearest tap, over the 15 um allowed"):
        diffpair.check_taps(cell, "nfet")


@pytest.mark.parametrize("length, farthest", [(2 * LIMIT, LIMIT), (2 * LIMIT + r.GRID, LIMIT + 2.5)])
def test_middle_of_a_strip_between_two_taps_is_farthest(length, farthest):
    cell = strip(length, [LEFT_TAP, Rect(length, 0, length + 170, 170)])

    assert diffpair.farthest_from_tap(cell, "nfet") == farthest


def test_distance_across_the_strip_counts_like_along_it():
    cell = Cell("case")
    cell.paint("ndiff", Rect(0, 0, 170, 500))
    cell.paint("psc", Rect(0, 500 - LIMIT - 170, 170, 500 - LIMIT))

    assert diffpair.farthest_from_tap(cell, "nfet") == LIMIT


def test_missing_tap_fails():
    cell = strip(1000, [])

    assert diffpair.farthest_from_tap(cell, "nfet") == math.inf
    with pytest.raises(diffpair.TapError, match="inf um from the nearest tap"):
        diffpair.check_taps(cell, "nfet")


def test_tap_of_the_other_well_does_not_count():
    cell = strip(1000, [LEFT_TAP], contact="nsc")

    assert diffpair.farthest_from_tap(cell, "nfet") == math.inf


def test_uncontacted_tap_diffusion_does_not_count():
    cell = strip(1000, [LEFT_TAP], contact="psd")

    assert diffpair.farthest_from_tap(cell, "nfet") == math.inf


@pytest.mark.parametrize("order", [1, -1], ids=["near_first", "far_first"])
def test_nearest_of_two_taps_is_taken_in_either_order(order):
    near = Rect(-1170, 0, -1000, 170)
    far = Rect(-9170, 0, -9000, 170)
    cell = strip(4000, [near, far][::order])

    assert diffpair.farthest_from_tap(cell, "nfet") == 5000


@pytest.mark.parametrize("order", [1, -1], ids=["near_first", "far_first"])
def test_farthest_of_two_diffusions_is_taken_in_either_order(order):
    cell = Cell("case")
    for rect in [Rect(0, 0, 2000, 500), Rect(0, 1000, 7000, 1500)][::order]:
        cell.paint("ndiff", rect)
    cell.paint("psc", LEFT_TAP)

    assert diffpair.farthest_from_tap(cell, "nfet") == 7000


def test_nfet_tap_inside_an_nwell_does_not_count():
    cell = strip(1000, [LEFT_TAP])
    cell.paint("nwell", Rect(-500, -500, -50, 500))

    assert diffpair.farthest_from_tap(cell, "nfet") == math.inf


def test_pfet_tap_counts_only_in_the_well_of_its_diffusion():
    cell = strip(1000, [Rect(3000, 0, 3170, 170)], diffusion="pdiff", contact="nsc")
    cell.paint("nwell", Rect(-200, -200, 1200, 700))
    cell.paint("nwell", Rect(2800, -200, 3400, 700))
    assert diffpair.farthest_from_tap(cell, "pfet") == math.inf

    # a third piece of well that joins the two makes the tap one of the diffusion's
    cell.paint("nwell", Rect(1200, -200, 2800, 700))
    assert diffpair.farthest_from_tap(cell, "pfet") == 3000


def test_pfet_diffusion_outside_every_well_has_no_tap():
    cell = strip(1000, [LEFT_TAP], diffusion="pdiff", contact="nsc")

    assert diffpair.farthest_from_tap(cell, "pfet") == math.inf


def test_shapes_of_placed_and_mirrored_cells_are_measured():
    tap = Cell("tap")
    tap.paint("psc", Rect(0, 0, 170, 170))
    cell = strip(6000, [])
    cell.place(tap, 0, 0, mirrored=True)

    assert diffpair.farthest_from_tap(cell, "nfet") == 6000


def test_cell_without_diffusion_of_the_kind_can_not_be_measured():
    cell = strip(1000, [LEFT_TAP], diffusion="pdiff")

    with pytest.raises(diffpair.TapError, match="holds no nfet diffusion"):
        diffpair.farthest_from_tap(cell, "nfet")


def test_unknown_device_kind_can_not_be_measured():
    with pytest.raises(diffpair.TapError, match="'resistor' is not one of nfet, pfet"):
        diffpair.farthest_from_tap(strip(1000, [LEFT_TAP]), "resistor")


# taps of the drawn pair


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_every_diffusion_of_the_pair_lies_within_reach_of_a_tap(path):
    design, top, _ = assembled(path)

    assert diffpair.farthest_from_tap(top, design["device"]) <= LIMIT


def test_long_pair_in_one_strip_between_end_taps_is_out_of_reach():
    design = registry.load(CASES / "diffpair_long_nfet.yaml")
    pair = diffpair.draw(design["device"], design["w"], design["l"], design["pattern"], design["dummies"])
    nets = {terminal: terminal for terminal in ("drain_a", "drain_b", "gate_a", "gate_b", "source")}
    row = rows.symmetric_row("nfet", [(pair, nets)], [], {}, taps=(mos.tap("ptap", r.nm(design["w"])), {"tap": "vss"}))
    top = Cell("one_strip")
    rows.build(top, [row], {}, {"vss": 1})

    assert diffpair.farthest_from_tap(top, "nfet") > LIMIT


def test_long_pair_is_cut_at_its_centre_for_a_tap():
    design, top, row = assembled(CASES / "diffpair_long_nfet.yaml")

    assert diffpair.tap_cuts(design["l"], design["pattern"], design["dummies"]) == [9]
    taps = [slot for slot in row.slots if slot.cell.name.startswith("ptap")]
    assert sorted(slot.x for slot in taps) == [-17225, -145, 17225]


def test_short_pairs_are_not_cut():
    for path in DESCRIPTIONS[:2]:
        design = registry.load(path)
        assert diffpair.tap_cuts(design["l"], design["pattern"], design["dummies"]) == []


def test_strip_at_the_longest_length_is_not_cut():
    assert diffpair.strip_length(3.29, 8) == diffpair.LONGEST_STRIP - 10
    assert diffpair.tap_cuts(3.29, "ABBA", 0) == []

    top, _ = diffpair.assemble(description(l=3.29, dummies=0))
    assert diffpair.farthest_from_tap(top, "nfet") <= LIMIT


def test_strip_one_grid_step_past_the_longest_length_is_cut():
    assert diffpair.strip_length(3.295, 8) == diffpair.LONGEST_STRIP + 30
    assert diffpair.tap_cuts(3.295, "ABBA", 0) == [4]

    top, _ = diffpair.assemble(description(l=3.295, dummies=0))
    assert diffpair.farthest_from_tap(top, "nfet") <= LIMIT


def test_cut_is_refused_where_it_would_move_a_centroid():
    # the six gates left of strip 6 hold two A fingers and the six right of its mirror hold four
    assert diffpair.strip_length(4.0, 6) <= diffpair.LONGEST_STRIP < diffpair.strip_length(4.0, 8)
    assert diffpair.tap_cuts(4.0, "ABBABAAB", 0) == [4, 8]

    top, row = diffpair.assemble(description(l=4.0, pattern="ABBABAAB", dummies=0))
    assert diffpair.farthest_from_tap(top, "nfet") <= LIMIT
    for net in ("drain_a", "drain_b"):
        assert sum(pins_of(row, net)) == 0


def test_pair_that_no_allowed_cut_can_bring_within_reach_is_refused():
    path = CASES / "diffpair_untappable.yaml"

    with pytest.raises(DesignError) as caught:
        registry.load(path)
    assert caught.value.key == "pattern"
    assert "'ABBABAAB' with 0 dummies at l = 10.0 um can't be cut for taps within 15 um" in str(caught.value)


def test_layout_refuses_a_row_out_of_reach_of_its_taps(monkeypatch, tmp_path):
    design = registry.load(CASES / "diffpair_long_nfet.yaml")
    monkeypatch.setattr(diffpair, "LONGEST_STRIP", 10**9)

    with pytest.raises(diffpair.TapError, match="from the nearest tap, over the 15 um allowed"):
        diffpair.layout(design, tmp_path)


# placement of the cut row


def pins_of(row, net):
    return [x for slot in row.slots for name, x, _, _ in slot.pins() if name == net]


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_row_keeps_one_drain_and_gate_pin_per_unit(path):
    design, _, row = assembled(path)

    for side in "ab":
        count = design["pattern"].count(side.upper())
        assert len(pins_of(row, f"drain_{side}")) == count
        assert len(pins_of(row, f"gate_{side}")) == count


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_both_centroids_stay_on_the_axis(path):
    _, _, row = assembled(path)

    for net in ("drain_a", "drain_b", "gate_a", "gate_b"):
        xs = pins_of(row, net)
        assert sum(xs) / len(xs) == 0, net


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_gates_and_diffusion_are_mirror_images_about_the_axis(path):
    design, top, _ = assembled(path)
    diffusion = {"nfet": "ndiff", "pfet": "pdiff"}[design["device"]]

    for layer in ("poly", diffusion):
        found = {(rect.left, rect.bottom, rect.right, rect.top) for name, rect in top.flat_shapes() if name == layer}
        assert found == {(-right, bottom, -left, top) for left, bottom, right, top in found}, layer


# body port and taps


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_spice_body_port_is_the_net_of_the_labelled_taps(path):
    design, top, row = assembled(path)
    body = {"nfet": "vss", "pfet": "vdd"}[design["device"]]
    contact = {"nfet": "psc", "pfet": "nsc"}[design["device"]]

    header = next(line for line in diffpair.netlist(design).splitlines() if line.startswith(f".subckt {design['cell']} "))
    assert header.split()[-1] == body

    taps = [slot for slot in row.slots if any(layer == contact for layer, _ in slot.cell.shapes)]
    assert len(taps) >= 2
    assert all(slot.nets == {"tap": body} for slot in taps)
    labels = {text: port for text, layer, _, port in top.labels}
    assert labels[body] == 6
    assert header.split()[2:] == sorted(labels, key=labels.get)
