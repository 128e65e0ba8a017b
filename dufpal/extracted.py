"""Capacitances between nets, read from an extracted netlist as `signoff extract` writes it."""

import math
from pathlib import Path

# SPICE scale suffixes that an extracted value may carry
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ExtractedError(Exception):
    """An extracted netlist that can't be read as capacitances."""


def value(text):
    """A SPICE number in farads, as written by Magic (1.2e-15 or 1.2f)."""
    lowered = text.lower()
    try:
        number, scale = float(lowered), 1.0
    except ValueError:
        try:
            number, scale = float(lowered[:-1]), SCALES[lowered[-1:]]
        except (ValueError, KeyError):
            raise ExtractedError(f"{text!r} is not a number") from None
    if not math.isfinite(number):
        raise ExtractedError(f"{text!r} is not a finite number")
    return number * scale


def capacitances(path):
    """Total capacitance in fF between each pair of nets, keyed by the frozenset of the two names.

    Every line that starts with C must hold a name, two nets and a value; a line that
    does not, a capacitor between a net and itself, or a netlist with no capacitor at
    all raises ExtractedError.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"{path}: can't be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ExtractedError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()!r}")
        first, second = fields[1], fields[2]
        if first == second:
            raise ExtractedError(f"{path}:{number}: a capacitor from {first} to itself")
        try:
            farads = value(fields[3])
        except ExtractedError as error:
            raise ExtractedError(f"{path}:{number}: {error}") from None
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + farads * 1e15
    if not found:
        raise ExtractedError(f"{path}: holds no capacitor")
    return found


def between(found, first, second):
    """Capacitance in fF between two nets (zero where the extraction found none)."""
    return found.get(frozenset((first, second)), 0.0)


def total(found, net):
    """Capacitance in fF from a net to every other net."""
    return sum(value for pair, value in found.items() if net in pair)


def nets(found):
    return sorted({net for pair in found for net in pair})


def whole(found):
    """The capacitances with the pieces of each net joined, where extraction with wire resistance has split a
    net into NET and NET__piece nodes; capacitance between two pieces of one net is dropped."""
    joined = {}
    for pair, farads in found.items():
        names = {net.split("__")[0] for net in pair}
        if len(names) == 1:
            continue
        key = frozenset(names)
        joined[key] = joined.get(key, 0.0) + farads
    return joined
