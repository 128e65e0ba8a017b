"""The SAR loop of the split DAC over measured line weights, and the DNL and INL it gives."""

import math
from dataclasses import dataclass

import numpy as np

from dufpal import dac_sizing

SIDES = ("p", "n")
# bit lines of one side in the order of dac_sizing.elements(): the half of each bit that starts at
# VDD, then the one that starts at VSS, then d0
LINES = (
    "e1", "e2", "e3", "e4", "d6a", "d6b", "d5a", "d5b", "d4a", "d4b",
    "d3a", "d3b", "d2a", "d2b", "d1a", "d1b", "d0",
)
CODES = dac_sizing.CODES

# highest bit in which code c - 1 and code c differ, for c = 1 .. 1023
CARRY_BIT = np.array([(code & -code).bit_length() - 1 for code in range(1, CODES)])


class SarError(Exception):
    """Weights or inputs that the SAR loop can't take."""


def vectors(weights):
    """Arrays of side p and side n, in the order of LINES, from a mapping side -> line -> weight in V/V."""
    if not isinstance(weights, dict) or set(weights) != set(SIDES):
        raise SarError(f"weights must be given for exactly the sides {', '.join(SIDES)}")
    found = []
    for side in SIDES:
        lines = weights[side]
        if not isinstance(lines, dict) or set(lines) != set(LINES):
            missing = sorted(set(LINES) - set(lines or ()))
            extra = sorted(set(lines or ()) - set(LINES))
            raise SarError(f"side {side}: lines missing {missing}, unknown {extra}")
        values = []
        for line in LINES:
            value = lines[line]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SarError(f"weight of {line}{side} is not a number: {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise SarError(f"weight of {line}{side} must be finite and positive, got {value!r}")
            values.append(float(value))
        found.append(np.array(values))
    return found


def supply(vdd):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise SarError(f"vdd must be a positive number, got {vdd!r}")
    return float(vdd)


def codes(inputs, weights, vdd):
    """Output codes of differential inputs (vinp - vinn, in V)."""
    vdd = supply(vdd)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise SarError("inputs must be finite numbers, at least one")
    return dac_sizing.convert(inputs / vdd, *vectors(weights))


def transitions(weights, vdd):
    """Input at which the code turns from c - 1 to c, for c = 1 .. 1023.

    It is the threshold of the highest bit in which the two codes differ, which is minus the sum
    of the steps applied before that decision. A lost code shows as a transition below the one
    before it."""
    vdd = supply(vdd)
    levels = dac_sizing.levels(*vectors(weights))
    return vdd * levels[np.arange(1, CODES), CARRY_BIT]


@dataclass(frozen=True)
class Transfer:
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    lsb: float
    weight_sums: dict

    @property
    def weight_sum(self):
        return sum(self.weight_sums.values()) / len(self.weight_sums)

    @property
    def worst_dnl(self):
        return float(np.abs(self.dnl).max())

    @property
    def worst_dnl_code(self):
        return int(np.argmax(np.abs(self.dnl))) + 1

    @property
    def worst_inl(self):
        return float(np.abs(self.inl).max())

    @property
    def worst_inl_code(self):
        return int(np.argmax(np.abs(self.inl))) + 1


def transfer(weights, vdd):
    """DNL of codes 1 to 1022 and INL at transitions 1 to 1023, in LSB of the endpoint fit.

    A code whose width is zero or negative has a DNL of -1 or below. lsb is 2*VDD*sum_w/1023,
    sum_w being the mean over both sides of the sum of their line weights."""
    vdd = supply(vdd)
    found = transitions(weights, vdd)
    span = found[-1] - found[0]
    if not span > 0:
        raise SarError("the weights give no span between the first and last transition")
    step = span / (CODES - 2)
    dnl = np.diff(found) / step - 1
    inl = (found - found[0]) / step - np.arange(CODES - 1)
    sums = {side: float(sum(weights[side].values())) for side in SIDES}
    lsb = 2 * vdd * (sums["p"] + sums["n"]) / 2 / (CODES - 1)
    return Transfer(found, dnl, inl, lsb, sums)
