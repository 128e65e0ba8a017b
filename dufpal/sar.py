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
# key of the cross responses in a mapping of weights
CROSS = "cross"

# highest bit in which code c - 1 and code c differ, for c = 1 .. 1023
CARRY_BIT = np.array([(code & -code).bit_length() - 1 for code in range(1, CODES)])


class SarError(Exception):
    """Weights or inputs that the SAR loop can't take."""


def numbers(lines, side, kind):
    """Values of one side's lines in the order of LINES, each checked to be a finite number."""
    names = set(lines) if isinstance(lines, dict) else set()
    if not isinstance(lines, dict) or names != set(LINES):
        missing = sorted(set(LINES) - names)
        extra = sorted(map(str, names - set(LINES)))
        raise SarError(f"{kind} of side {side}: lines missing {missing}, unknown {extra}")
    values = []
    for line in LINES:
        value = lines[line]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SarError(f"{kind} of {line}{side} is not a finite number: {value!r}")
        values.append(float(value))
    return np.array(values)


def responses(weights):
    """Own and cross responses of side p and side n as arrays in the order of LINES.

    weights maps each side to its lines' own weights (the step of the side's top plate for one volt on the
    line's bottom plate) and CROSS to each side's cross responses (the step that the same line gives the
    other side's top plate)."""
    if not isinstance(weights, dict):
        raise SarError(f"weights must be a mapping, got {type(weights).__name__}")
    if CROSS not in weights:
        raise SarError(f"the weights lack the cross responses ('{CROSS}'); give them as measured, "
                       "or with without_cross() where the sides are known to be apart")
    if set(weights) != {*SIDES, CROSS}:
        raise SarError(f"weights must hold exactly the sides {', '.join(SIDES)} and '{CROSS}', "
                       f"got {', '.join(map(str, weights))}")
    cross = weights[CROSS]
    if not isinstance(cross, dict) or set(cross) != set(SIDES):
        raise SarError(f"the cross responses must be given for exactly the sides {', '.join(SIDES)}")
    own, other = [], []
    for side in SIDES:
        mine = numbers(weights[side], side, "weight")
        theirs = numbers(cross[side], side, "cross response")
        for line, value, coupled in zip(LINES, mine, theirs):
            if value <= 0:
                raise SarError(f"weight of {line}{side} must be positive, got {value!r}")
            if abs(coupled) >= value:
                raise SarError(f"cross response of {line}{side} ({coupled!r}) is not smaller than its own weight ({value!r})")
        own.append(mine)
        other.append(theirs)
    return own, other


def vectors(weights):
    """Differential weight of each line of side p and side n, in the order of LINES: its own weight less
    its cross response, because the comparator sees the difference of the two top plates."""
    own, other = responses(weights)
    return [mine - theirs for mine, theirs in zip(own, other)]


def without_cross(weights):
    """A copy of one weight per side and line (side -> line -> weight) with a cross response of zero for
    every line, for sides that are known to be apart."""
    if not isinstance(weights, dict) or set(weights) != set(SIDES):
        raise SarError(f"weights must be given for exactly the sides {', '.join(SIDES)}")
    found = {side: dict(weights[side]) for side in SIDES}
    found[CROSS] = {side: {line: 0.0 for line in LINES} for side in SIDES}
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
    sum_w being the mean over both sides of the sum of their differential weights (own less cross);
    weight_sums holds each side's sum of own weights."""
    vdd = supply(vdd)
    found = transitions(weights, vdd)
    span = found[-1] - found[0]
    if not span > 0:
        raise SarError("the weights give no span between the first and last transition")
    step = span / (CODES - 2)
    dnl = np.diff(found) / step - 1
    inl = (found - found[0]) / step - np.arange(CODES - 1)
    sums = {side: float(sum(weights[side].values())) for side in SIDES}
    differential = sum(float(values.sum()) for values in vectors(weights)) / len(SIDES)
    lsb = 2 * vdd * differential / (CODES - 1)
    return Transfer(found, dnl, inl, lsb, sums)
