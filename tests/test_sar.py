from pathlib import Path

import numpy as np
import pytest
import charge_solve

from dufpal import dac_sizing, extracted, sar

VDD = 1.8
# ideal split dac with 2 fF between the lsb-side nodes and unequal top plates
COUPLED = Path(__file__).resolve().parent / "cases" / "split_dac_coupled.spice"
# D0 weight of the binary cases, the unit in which the cases give their errors
UNIT = 1 / 1024


def bit(line):
    return 0 if line == "d0" else 8 - sar.LINES.index(line) // 2


def binary():
    side = {line: 2.0 ** (bit(line) - 1) * UNIT for line in sar.LINES[:-1]}
    side["d0"] = UNIT
    return sar.without_cross({"p": side, "n": side})


def bumped(*changes):
    weights = binary()
    for side, line, lsb in changes:
        weights[side][line] += lsb * UNIT
    return weights


def alternating(lsb):
    """Each bit from D1 to D8 off by lsb with alternating sign, which keeps the span and bows the INL."""
    weights = binary()
    for side in sar.SIDES:
        for line in sar.LINES[:-1]:
            weights[side][line] += (-1) ** bit(line) * lsb / 2 * UNIT
    return weights


def test_lines_are_the_elements_of_the_sizing_study_in_order():
    for line, part in zip(sar.LINES, dac_sizing.elements(), strict=True):
        assert bit(line) == part.bit
        starts_high = line in ("e1", "e3") or line.endswith("a")
        assert (part.start == "vdd") == starts_high


def test_binary_weights_give_no_dnl_or_inl():
    found = sar.transfer(binary(), VDD)
    assert found.worst_dnl < 1e-9
    assert found.worst_inl < 1e-9
    assert np.allclose(found.transitions, (np.arange(1, 1024) - 512) * UNIT * VDD, rtol=0, atol=1e-12)
    assert found.weight_sum == pytest.approx(511 * UNIT)
    assert found.lsb == pytest.approx(2 * VDD * 511 * UNIT / 1023)


@pytest.mark.parametrize("code", [0, 1, 255, 511, 512, 513, 700, 1022, 1023])
def test_binary_weights_give_the_code_of_an_input(code):
    inputs = (code - 512 + np.array([0.05, 0.5, 0.95])) * UNIT * VDD
    assert list(sar.codes(inputs, binary(), VDD)) == [code] * 3


def test_codes_land_between_their_transitions():
    weights = bumped(("p", "e3", 0.4), ("n", "d3b", -0.3), ("p", "d0", 0.2))
    found = sar.transfer(weights, VDD).transitions
    inputs = np.random.default_rng(7).uniform(found[0], found[-1], 5000)
    codes = sar.codes(inputs, weights, VDD)
    assert np.all(found[codes - 1] < inputs)
    assert np.all(inputs <= found[codes])


def dnl_bump(dnl):
    """D8 of side p heavier by the amount that widens code 512 to the DNL given, in the endpoint fit."""
    return 1022 * dnl / (1021 - dnl)


@pytest.mark.parametrize("dnl", [0.505, 0.495])
def test_dnl_either_side_of_half_an_lsb(dnl):
    found = sar.transfer(bumped(("p", "e1", dnl_bump(dnl))), VDD)
    assert found.worst_dnl == pytest.approx(dnl, abs=1e-9)
    assert found.worst_dnl_code == 512
    assert (found.worst_dnl > 0.5) == (dnl > 0.5)
    assert found.worst_inl < 0.5


@pytest.mark.parametrize("inl", [1.005, 0.995])
def test_inl_either_side_of_one_lsb(inl):
    per_lsb = sar.transfer(alternating(1.0), VDD).worst_inl
    found = sar.transfer(alternating(inl / per_lsb), VDD)
    assert found.worst_inl == pytest.approx(inl, abs=1e-9)
    assert (found.worst_inl > 1.0) == (inl > 1.0)
    assert found.worst_dnl < 0.5


@pytest.mark.parametrize("below, above, code", [(0.3, 0.2, 511), (0.2, 0.3, 512)])
def test_worst_dnl_below_and_above_mid_scale_in_either_order(below, above, code):
    # e2 of side p sets the last step below mid-scale and widens code 511 alone, e1 code 512 alone
    found = sar.transfer(bumped(("p", "e2", below), ("p", "e1", above)), VDD)
    assert found.worst_dnl_code == code
    assert found.worst_dnl == pytest.approx(max(below, above), abs=0.002)


@pytest.mark.parametrize("low, high", [(-0.3, 0.2), (0.2, -0.3), (0.3, -0.2), (-0.2, 0.3)])
def test_worst_pick_takes_the_largest_magnitude_at_a_low_or_a_high_code(low, high):
    values = np.zeros(1022)
    values[9], values[999] = low, high
    found = sar.Transfer(np.zeros(1023), values, np.append(values, 0.0), 1.0, {"p": 1.0, "n": 1.0})
    code = 10 if abs(low) > abs(high) else 1000
    assert (found.worst_dnl_code, found.worst_inl_code) == (code, code)
    assert found.worst_dnl == found.worst_inl == 0.3


@pytest.mark.parametrize("loss", [1.0, 1.5])
def test_a_missing_code_gives_a_dnl_of_minus_one_or_below(loss):
    weights = bumped(("p", "e1", -loss))
    found = sar.transfer(weights, VDD)
    assert found.dnl[511] <= -1 + 1e-9
    assert found.worst_dnl_code == 512
    assert found.worst_dnl >= 1 - 1e-9
    inputs = np.linspace(found.transitions[0], found.transitions[-1], 200001)
    assert 512 not in sar.codes(inputs, weights, VDD)


def test_unequal_sides_are_taken_apart():
    weights = bumped(("n", "d0", 0.4))
    found = sar.transfer(weights, VDD)
    assert found.weight_sums["n"] - found.weight_sums["p"] == pytest.approx(0.4 * UNIT)
    assert found.worst_dnl > 0.3
    assert sar.transfer(bumped(("p", "d0", 0.4)), VDD).worst_dnl == pytest.approx(found.worst_dnl)


def garbled(kind):
    weights = binary()
    if kind == "missing side":
        del weights["n"]
    elif kind == "missing line":
        del weights["p"]["d4b"]
    elif kind == "unknown line":
        weights["p"]["d7a"] = UNIT
    elif kind == "nan":
        weights["n"]["e3"] = float("nan")
    elif kind == "zero":
        weights["n"]["d0"] = 0.0
    elif kind == "text":
        weights["p"]["e1"] = "0.17"
    elif kind == "no cross":
        del weights["cross"]
    elif kind == "cross of one side":
        del weights["cross"]["n"]
    elif kind == "cross missing line":
        del weights["cross"]["p"]["d2a"]
    elif kind == "cross text":
        weights["cross"]["n"]["d3b"] = "0"
    elif kind == "cross none":
        weights["cross"]["n"]["d3b"] = None
    elif kind == "cross nan":
        weights["cross"]["p"]["d1a"] = float("nan")
    elif kind == "cross as heavy as own":
        weights["cross"]["p"]["d0"] = weights["p"]["d0"]
    elif kind == "cross of the opposite sign as heavy as own":
        weights["cross"]["n"]["d1b"] = -weights["n"]["d1b"]
    elif kind == "cross as a list":
        weights["cross"] = [0.0] * 34
    elif kind == "unknown key":
        weights["crossed"] = weights["cross"]
    return weights


@pytest.mark.parametrize(
    "kind, problem",
    [
        ("missing side", "exactly the sides p, n and 'cross'"),
        ("missing line", r"weight of side p: lines missing \['d4b'\]"),
        ("unknown line", r"unknown \['d7a'\]"),
        ("nan", "weight of e3n is not a finite number"),
        ("zero", "weight of d0n must be positive"),
        ("text", "weight of e1p is not a finite number"),
        ("no cross", "lack the cross responses"),
        ("cross of one side", "cross responses must be given for exactly the sides p, n"),
        ("cross missing line", r"cross response of side p: lines missing \['d2a'\]"),
        ("cross text", "cross response of d3bn is not a finite number"),
        ("cross none", "cross response of d3bn is not a finite number"),
        ("cross nan", "cross response of d1ap is not a finite number"),
        ("cross as heavy as own", "cross response of d0p .* is not smaller than its own weight"),
        ("cross of the opposite sign as heavy as own", "cross response of d1bn .* is not smaller"),
        ("cross as a list", "cross responses must be given for exactly the sides p, n"),
        ("unknown key", "exactly the sides p, n and 'cross'"),
    ],
)
def test_garbled_weights_fail(kind, problem):
    with pytest.raises(sar.SarError, match=problem):
        sar.transfer(garbled(kind), VDD)
    with pytest.raises(sar.SarError, match=problem):
        sar.codes([0.0], garbled(kind), VDD)


@pytest.mark.parametrize("share, fails", [(1 - 1e-9, False), (1.0, True), (1 + 1e-9, True)])
def test_cross_response_just_under_and_past_the_own_weight(share, fails):
    weights = binary()
    weights["cross"]["n"]["d2b"] = share * weights["n"]["d2b"]
    if fails:
        with pytest.raises(sar.SarError, match="not smaller than its own weight"):
            sar.vectors(weights)
    else:
        assert sar.vectors(weights)[1][sar.LINES.index("d2b")] == pytest.approx(1e-9 * weights["n"]["d2b"])


def test_without_cross_leaves_the_weights_and_fails_on_a_missing_side():
    side = {line: 0.01 for line in sar.LINES}
    found = sar.without_cross({"p": side, "n": side})
    found["p"]["e1"] = 0.02
    assert side["e1"] == 0.01 and found["n"]["e1"] == 0.01
    assert found["cross"] == {name: {line: 0.0 for line in sar.LINES} for name in sar.SIDES}
    with pytest.raises(sar.SarError):
        sar.without_cross({"p": side})


# cross-side responses against a charge solve of a coupled stand-in

def coupled(order):
    capacitances = extracted.capacitances(COUPLED)
    return capacitances if order == "as drawn" else charge_solve.mirrored(capacitances)


def lsb_side_share(weights, side):
    lines = sar.LINES[10:]
    return sum(weights["cross"][side][line] for line in lines) / sum(weights[side][line] for line in lines)


@pytest.mark.parametrize("order, larger", [("as drawn", "p"), ("mirrored", "n")])
def test_loop_with_cross_responses_gives_the_charge_solve(order, larger):
    capacitances = coupled(order)
    weights = charge_solve.weights(capacitances)
    smaller = "n" if larger == "p" else "p"
    assert lsb_side_share(weights, larger) > 1.1 * lsb_side_share(weights, smaller) > 0.011

    # the loop and the solve are both exact, so they must agree to rounding
    dnl, inl = charge_solve.linearity(capacitances, VDD)
    found = sar.transfer(weights, VDD)
    assert found.worst_dnl == pytest.approx(dnl, abs=1e-6)
    assert found.worst_inl == pytest.approx(inl, abs=1e-6)
    assert np.allclose(found.transitions, charge_solve.transitions(capacitances, VDD), rtol=0, atol=1e-9)
    own = {side: sum(weights[side].values()) for side in sar.SIDES}
    lost = {side: sum(weights["cross"][side].values()) for side in sar.SIDES}
    assert found.weight_sums == pytest.approx(own, rel=1e-12)
    assert found.lsb == pytest.approx(VDD * sum(own[side] - lost[side] for side in sar.SIDES) / 1023, rel=1e-12)

    apart = sar.transfer(sar.without_cross({side: weights[side] for side in sar.SIDES}), VDD)
    assert abs(apart.worst_dnl - dnl) > 0.1
    assert abs(apart.worst_inl - inl) > 0.1


@pytest.mark.parametrize("order", ["as drawn", "mirrored"])
def test_codes_with_cross_responses_land_between_the_solved_transitions(order):
    capacitances = coupled(order)
    weights = charge_solve.weights(capacitances)
    edges = charge_solve.transitions(capacitances, VDD)
    middles = (edges[:-1] + edges[1:]) / 2
    assert list(sar.codes(middles, weights, VDD)) == list(range(1, 1023))


@pytest.mark.parametrize("order", ["as drawn", "mirrored"])
def test_each_side_takes_its_own_cross_responses(order):
    capacitances = coupled(order)
    weights = charge_solve.weights(capacitances)
    swapped = dict(weights, cross={"p": weights["cross"]["n"], "n": weights["cross"]["p"]})
    solved = charge_solve.transitions(capacitances, VDD)
    assert np.abs(sar.transfer(weights, VDD).transitions - solved).max() < 1e-12
    # the two sides' cross responses differ by about a tenth, which moves some transitions by 2 uV
    assert np.abs(sar.transfer(swapped, VDD).transitions - solved).max() > 1e-6


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), "1.8", True])
def test_garbled_supply_fails(vdd):
    with pytest.raises(sar.SarError):
        sar.transfer(binary(), vdd)


@pytest.mark.parametrize("inputs", [[], [0.1, float("inf")]])
def test_garbled_inputs_fail(inputs):
    with pytest.raises(sar.SarError):
        sar.codes(inputs, binary(), VDD)
