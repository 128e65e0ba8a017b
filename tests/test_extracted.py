from pathlib import Path

import pytest

from dufpal import extracted

CASES = Path(__file__).resolve().parent / "cases" / "extracted"


def test_capacitances_add_up_by_pair_of_nets_in_either_order():
    found = extracted.capacitances(CASES / "good.spice")

    assert extracted.between(found, "a", "b") == pytest.approx(2.0)
    assert extracted.between(found, "b", "a") == pytest.approx(2.0)
    assert extracted.between(found, "b", "c") == 0.0
    assert extracted.total(found, "a") == pytest.approx(4.5)
    assert extracted.nets(found) == ["a", "b", "c"]


@pytest.mark.parametrize(
    "name, problem",
    [
        ("garbled_value", "'1.5q' is not a number"),
        ("missing_value", "a capacitor needs two nets and a value"),
        ("to_itself", "a capacitor from a to itself"),
        ("no_capacitor", "holds no capacitor"),
        ("not_finite", "'nan' is not a finite number"),
        ("absent", "can't be read"),
    ],
)
def test_a_netlist_that_cant_be_read_as_capacitances_fails(name, problem):
    with pytest.raises(extracted.ExtractedError, match=problem):
        extracted.capacitances(CASES / f"{name}.spice")


@pytest.mark.parametrize("text, farads", [("2f", 2e-15), ("3e-15", 3e-15), ("1.5p", 1.5e-12), ("4a", 4e-18)])
def test_values_take_their_scale(text, farads):
    assert extracted.value(text) == pytest.approx(farads)


def test_pieces_of_a_net_are_joined_and_their_own_coupling_dropped():
    found = extracted.whole(extracted.capacitances(CASES / "pieces.spice"))

    assert extracted.between(found, "top", "e1") == pytest.approx(1.625)
    assert extracted.total(found, "top") == pytest.approx(3.625)
    assert extracted.nets(found) == ["e1", "top", "vss"]
