import numpy as np

from dufpal import extracted

SIDES = ("p", "n")
FLOATING = ("topp", "lsbp", "topn", "lsbn")
LINES = "e1 e2 e3 e4 d6a d6b d5a d5b d4a d4b d3a d3b d2a d2b d1a d1b d0".split()
# the a half and the b half of D8 down to D1; a halves start at VDD and b halves at VSS
HALVES = {8: ("e1", "e2"), 7: ("e3", "e4"), **{bit: (f"d{bit}a", f"d{bit}b") for bit in range(6, 0, -1)}}
PLATES = [f"{line}{side}_plate" for side in SIDES for line in LINES]


def plate(line, side):
    return PLATES.index(f"{line}{side}_plate")


def responses(capacitances):
    """Step of each floating node (rows of FLOATING) for one volt on each bottom plate (columns of PLATES).

    capacitances maps frozenset pairs of nets to fF, as extracted.capacitances gives them; every net that is
    neither floating nor a bottom plate is held."""
    size = len(FLOATING)
    charge = np.zeros((size, size))
    drive = np.zeros((size, len(PLATES)))
    for row, net in enumerate(FLOATING):
        charge[row, row] = extracted.total(capacitances, net)
        for column, other in enumerate(FLOATING):
            if other != net:
                charge[row, column] = -extracted.between(capacitances, net, other)
        for column, name in enumerate(PLATES):
            drive[row, column] = extracted.between(capacitances, net, name)
    return np.linalg.solve(charge, drive)


def weights(capacitances):
    """Own and cross responses of every line in the layout of the linearity command's weights file."""
    found = responses(capacitances)
    top = {side: FLOATING.index(f"top{side}") for side in SIDES}
    other = {"p": "n", "n": "p"}
    result = {side: {} for side in SIDES}
    result["cross"] = {side: {} for side in SIDES}
    for side in SIDES:
        for line in LINES:
            column = plate(line, side)
            result[side][line] = float(found[top[side], column])
            result["cross"][side][line] = float(found[top[other[side]], column])
    return result


def transitions(capacitances, vdd):
    """Input (vinp - vinn in V) at which the code turns from c - 1 to c, for c = 1 .. 1023.

    Each code's bottom plates are set as the decisions above its highest changing bit leave them, and the
    top plates are solved from the charge they held at the sample."""
    found = responses(capacitances)
    difference = found[FLOATING.index("topp")] - found[FLOATING.index("topn")]
    result = np.zeros(1023)
    for code in range(1, 1024):
        deciding = (code & -code).bit_length() - 1
        change = np.zeros(len(PLATES))
        for bit in range(9, deciding, -1):
            high = (code >> bit) & 1
            if bit == 1:
                # the lower top plate gains D0
                change[plate("d0", "n" if high else "p")] += vdd
                continue
            first, second = HALVES[bit - 1]
            if high:
                change[plate(first, "p")] -= vdd
                change[plate(second, "n")] += vdd
            else:
                change[plate(second, "p")] += vdd
                change[plate(first, "n")] -= vdd
        result[code - 1] = -difference @ change
    return result


def linearity(capacitances, vdd):
    """Largest |DNL| of codes 1 to 1022 and largest |INL| of transitions 1 to 1023, in LSB of the endpoint fit."""
    found = transitions(capacitances, vdd)
    step = (found[-1] - found[0]) / 1022
    dnl = np.diff(found) / step - 1
    inl = (found - found[0]) / step - np.arange(1023)
    return float(np.abs(dnl).max()), float(np.abs(inl).max())


def mirrored(capacitances):
    """The same network with the nets of side p and those of side n swapped."""
    swap = {}
    for side, other in (("p", "n"), ("n", "p")):
        swap[f"top{side}"] = f"top{other}"
        swap[f"lsb{side}"] = f"lsb{other}"
        for line in LINES:
            swap[f"{line}{side}_plate"] = f"{line}{other}_plate"
    return {frozenset(swap.get(net, net) for net in pair): value for pair, value in capacitances.items()}
