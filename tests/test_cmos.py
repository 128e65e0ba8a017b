import pytest

from dufpal import cmos
from dufpal import rules as r
from dufpal.cmos import Gate, Strip

L = 150


def inverter_pair():
    """Two inverters sharing vss and vdd at the centre, a mirror image of each other."""
    return [
        Strip(n=(None, "a"), p=(None, "a")),
        Gate("x", L),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("y", L),
        Strip(n=("b", None), p=("b", None)),
    ]


def shapes(block, layer):
    return sorted((rect.left, rect.bottom, rect.right, rect.top) for name, rect in block.cell.shapes if name == layer)


def mirrored(found):
    return sorted((-right, bottom, -left, top) for left, bottom, right, top in found)


# columns

def test_strip_widths_follow_the_needs_of_both_sides():
    assert cmos.strip_width(Strip(n=("a", "a"), p=("b", "b"))) == cmos.CONTACTED
    assert cmos.strip_width(Strip(n=("a", "c"), p=("b", "b"))) == cmos.BREAK
    assert cmos.strip_width(Strip(n=(None, "a"), p=(None, None))) == cmos.END
    assert cmos.strip_width(Strip(n=("~m", "~m"), p=(None, None))) == cmos.SERIES
    assert cmos.strip_width(Strip(n=("a", "a"), width=1000)) == 1000


def test_break_leaves_the_diffusion_spacing_between_islands():
    assert cmos.BREAK - 2 * cmos.END == r.DIFF_SPACE


@pytest.mark.parametrize("columns", [
    [Gate("x", L)],
    [Strip(n=(None, "a")), Strip(n=("a", None))],
    [Strip(n=(None, "a")), Gate("x", L)],
], ids=["gate-first", "two-strips", "gate-last"])
def test_columns_out_of_order_are_refused(columns):
    with pytest.raises(ValueError):
        cmos.draw("bad", columns, {"n": 420, "p": 420})


def test_island_that_never_ends_is_refused():
    columns = [Strip(n=(None, "a")), Gate("x", L), Strip(n=("b", "b"))]
    with pytest.raises(ValueError, match="past the last strip"):
        cmos.draw("bad", columns, {"n": 420, "p": 420})


def test_shared_strip_outside_an_island_is_refused():
    columns = [Strip(n=(None, None)), Gate("x", L), Strip(n=("b", "b")), Gate("y", L), Strip(n=("b", None))]
    with pytest.raises(ValueError, match="belongs to no island"):
        cmos.draw("bad", columns, {"n": 420, "p": 420})


def test_widths_must_match_the_islands():
    with pytest.raises(ValueError, match="2 widths for 1 n islands"):
        cmos.draw("bad", inverter_pair(), {"n": [420, 420], "p": 420})


# drawing

def test_block_is_centred_and_its_diffusion_mirrored():
    block = cmos.draw("pair", inverter_pair(), {"n": 420, "p": 420})

    assert block.left == -block.right
    for layer in ("ndiff", "pdiff", "ndc", "pdc"):
        assert shapes(block, layer) == mirrored(shapes(block, layer)), layer


def test_islands_lie_on_their_sides_of_the_gap():
    below = cmos.draw("below", inverter_pair(), {"n": 420, "p": 640})
    above = cmos.draw("above", inverter_pair(), {"n": 420, "p": 640}, n_below=False)

    assert shapes(below, "ndiff")[0][1:4:2] == (-420, 0)
    assert shapes(below, "pdiff")[0][1:4:2] == (cmos.GAP, cmos.GAP + 640)
    assert shapes(above, "pdiff")[0][1:4:2] == (-640, 0)
    assert shapes(above, "ndiff")[0][1:4:2] == (cmos.GAP, cmos.GAP + 420)


def test_each_net_gets_its_contacts_and_series_nodes_none():
    columns = [
        Strip(n=(None, "a"), p=(None, "c")),
        Gate("x", L, level=0),
        Strip(n=("vss", "vss"), p=("~m", "~m")),
        Gate("y", L, level=1),
        Strip(n=("a", None), p=("c", None)),
    ]
    block = cmos.draw("series", columns, {"n": 420, "p": 420})

    assert sorted(block.contacts) == ["a", "c", "vss"]
    assert [side for side, _ in block.contacts["a"]] == ["n", "n"]
    assert "~m" not in block.contacts


def test_pads_of_neighbouring_gates_at_two_levels_keep_the_poly_spacing():
    columns = [
        Strip(n=(None, "a"), p=(None, "a")),
        Gate("x", L, level=0),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("y", L, level=1),
        Strip(n=("b", None), p=("b", None)),
    ]
    block = cmos.draw("levels", columns, {"n": 420, "p": 420})

    (low,), (high,) = block.pads["x"], block.pads["y"]
    assert high.bottom - low.top == cmos.LEVEL_PITCH - r.CONTACT
    assert high.bottom - low.top - 2 * r.CONTACT_POLY_ENCLOSURE_END == r.POLY_SPACE
    assert low.bottom == cmos.NEAR_N
    assert cmos.GAP - high.top == cmos.NEAR_P


def test_joined_gates_share_one_pad_on_a_bar():
    columns = [
        Strip(n=(None, "a"), p=(None, "a")),
        Gate("x", L, join=True),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("x", L),
        Strip(n=("a", None), p=("a", None)),
    ]
    block = cmos.draw("joined", columns, {"n": 420, "p": 420})

    (pad,) = block.pads["x"]
    assert (pad.left + pad.right) // 2 == 0


def test_joined_gates_of_two_nets_are_refused():
    columns = [
        Strip(n=(None, "a"), p=(None, "a")),
        Gate("x", L, join=True),
        Strip(n=("vss", "vss"), p=("vdd", "vdd")),
        Gate("y", L),
        Strip(n=("a", None), p=("a", None)),
    ]
    with pytest.raises(ValueError, match="another net"):
        cmos.draw("bad", columns, {"n": 420, "p": 420})


def test_gate_without_diffusion_on_a_side_has_no_poly_there():
    columns = [
        Strip(n=(None, "a"), p=(None, "c")),
        Gate("x", L),
        Strip(n=("vss", None), p=("vdd", "vdd")),
        Gate("y", L),
        Strip(n=(None, None), p=("c", None)),
    ]
    block = cmos.draw("half", columns, {"n": 420, "p": 420})

    (first, left, right), (second, left_y, right_y) = block.gates
    poly_y = [rect for name, rect in block.cell.shapes if name == "poly" and rect.left == left_y and rect.right == right_y]
    assert min(rect.bottom for rect in poly_y) >= 0
    poly_x = [rect for name, rect in block.cell.shapes if name == "poly" and rect.left == left and rect.right == right]
    assert min(rect.bottom for rect in poly_x) == -420 - r.POLY_ENDCAP


def test_outside_pad_lies_beyond_the_nfet_islands():
    columns = [
        Strip(n=(None, "a"), p=(None, "a")),
        Gate("x", L, level=cmos.OUTSIDE),
        Strip(n=("b", None), p=("b", None)),
    ]
    below = cmos.draw("outside", columns, {"n": 420, "p": 420})
    above = cmos.draw("outside", columns, {"n": 420, "p": 420}, n_below=False)

    assert below.pads["x"][0].top == -420 - cmos.OUTER_SPACE
    assert above.pads["x"][0].bottom == cmos.GAP + 420 + cmos.OUTER_SPACE
