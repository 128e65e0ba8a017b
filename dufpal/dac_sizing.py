"""Sizing study of the split capacitive DAC: unit capacitor, bridge, noise, linearity and the LSB-side node.

Capacitances are in fF, lengths in um and bit weights in V/V (the top-plate step for one volt on a bit
line). The SAR loop and the linearity functions take one side's weights in the order of elements(), so
that the linearity command can hand them the weights it measures.
"""

import argparse
import itertools
import math
from dataclasses import dataclass

import numpy as np

from dufpal.comparator_hand import EPSILON_OX, NFET_CAPACITANCE
from dufpal.spice import STRIP_UM

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 2 ** BITS
# the first decision is taken on the sampled charge, so each side switches nine bits
SWITCHED = BITS - 1
MSB_BITS = 5
DNL_LIMIT = 0.5

# supplies and temperatures of the sign-off corners
VDD_LOW, VDD_NOMINAL, VDD_HIGH = 1.62, 1.8, 1.98
HOT, COLD = 125.0, -40.0

# comparator input pair, sampling switch, reset switch and wiring on each top plate, as the
# comparator description estimates them for its alpha_min
TOP_PARASITIC = 15.0

# reset device of the LSB-side node (W, L in um), and its threshold at zero drain-source and
# body bias, read from ngspice operating points of a 0.42/0.15 nfet_01v8 at each corner
RESET_DEVICE = (0.42, 0.15)
RESET_THRESHOLD = {"ff_hot": 0.656, "ff_cold": 0.789}
EXCURSION_LIMIT = 0.1

# tolerances of the plan: half-unit cells of the lowest MSB bit, and the bridge, sized until
# the highest LSB bit weighs half of one whole MSB-side unit
HALF_UNIT_TOLERANCE = 0.005
BRIDGE_TOLERANCE = 0.005

# kT/C may take this share of the quantisation noise power, which alone costs 0.29 bit of ENOB
NOISE_SHARE = 0.5

# Magic's sky130A extraction rules (extract style ngspice, nominal variant): defaultsidewall
# value (aF/um) and offset (um); defaultoverlap and defaultsideoverlap onto li1 (aF/um2, aF/um)
SIDEWALL = {"m1": (44.0, 0.25), "m2": (50.0, 0.3), "m3": (74.0, 0.40)}
OVERLAP_LI = {"m1": 114.20, "m2": 37.56, "m3": 20.79}
FRINGE_LI = {"m1": 59.50, "m2": 46.28, "m3": 46.71}
# edges of a lower frame onto the met3 spine above, and of a met4 exit onto the met3 frame below:
# defaultsideoverlap and the defaultoverlap of the same pair, which also sets the fringe's reach
FRINGE_UP = {"m1": (26.68, 34.54), "m2": (44.43, 86.19)}
FRINGE_M4 = (70.52, 84.03)
FRINGE_MULT = 0.02
SIDE_HALO = 8.0
METALS = ("m1", "m2", "m3")

# shortest finger of the fringe cell's description, and the step to which the unit is quoted
SHORTEST_FINGER = 0.3
UNIT_STEP = 0.05


class SizingError(Exception):
    """An input that gives no usable figure, with the reason."""


@dataclass(frozen=True)
class Element:
    name: str
    bit: int
    units: float
    array: str
    start: str


def elements(msb_bits=MSB_BITS):
    """One side's capacitors, MSB side first; every bit but D0 is a half starting at VDD and one at VSS."""
    if isinstance(msb_bits, bool) or not isinstance(msb_bits, int) or not 1 <= msb_bits < SWITCHED:
        raise SizingError(f"msb_bits must be a whole number from 1 to {SWITCHED - 1}, got {msb_bits!r}")
    lsb_bits = SWITCHED - msb_bits
    found = []
    for bit in range(SWITCHED - 1, lsb_bits - 1, -1):
        for start in ("vdd", "vss"):
            found.append(Element(f"d{bit}_{start}", bit, 2.0 ** (bit - lsb_bits - 1), "msb", start))
    for bit in range(lsb_bits - 1, 0, -1):
        for start in ("vdd", "vss"):
            found.append(Element(f"d{bit}_{start}", bit, 2.0 ** (bit - 1), "lsb", start))
    found.append(Element("d0", 0, 1.0, "lsb", "vss"))
    return found


def units(msb_bits=MSB_BITS):
    parts = elements(msb_bits)
    return np.array([part.units for part in parts]), np.array([part.array == "msb" for part in parts])


def capacitance(name, value, positive=False):
    if isinstance(value, bool):
        raise SizingError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        kind = "positive" if positive else "zero or more"
        raise SizingError(f"{name} must be finite and {kind}, got {value!r}")
    return value


def vector(name, values, length, low=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SizingError(f"{name} must be numbers") from None
    if array.shape != (length,):
        raise SizingError(f"{name} must hold {length} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise SizingError(f"{name} holds a value that is not finite")
    if low is not None and not np.all(array > low):
        raise SizingError(f"{name} must be above {low} everywhere")
    return array


def bridge_for(unit, stray=0.0, coupling=0.0, msb_bits=MSB_BITS, ratio=1.0):
    """Bridge that makes one LSB-side unit weigh ratio/2**lsb_bits of an MSB-side unit.

    The coupling from the top plate to the LSB-side node adds to the bridge, so with ratio 1 this is
    (15*Cu + Cl)/15 for Cl = stray - 15*coupling (stray being the node's capacitance to every node
    but the top plate and the LSB-side units)."""
    unit = capacitance("unit", unit, positive=True)
    stray = capacitance("stray", stray)
    coupling = capacitance("coupling", coupling)
    ratio = capacitance("ratio", ratio, positive=True)
    elements(msb_bits)
    lsb_bits = SWITCHED - msb_bits
    share = ratio / 2 ** lsb_bits
    if share >= 1:
        raise SizingError(f"ratio {ratio} asks for an LSB-side unit as heavy as an MSB-side one")
    node = (2 ** lsb_bits - 1) * unit + stray
    bridge = share * node / (1 - share) - coupling
    if bridge <= 0:
        raise SizingError(f"the coupling of {coupling} fF leaves no bridge to draw")
    return bridge


def weights(unit, bridge=None, stray=0.0, parasitic=0.0, coupling=0.0, errors=None, msb_bits=MSB_BITS):
    """One side's bit weights in V/V, in the order of elements().

    errors are relative errors of each element's capacitance. parasitic is the top plate's
    capacitance to fixed nodes, stray the LSB-side node's, coupling the one between them."""
    unit = capacitance("unit", unit, positive=True)
    stray = capacitance("stray", stray)
    parasitic = capacitance("parasitic", parasitic)
    coupling = capacitance("coupling", coupling)
    bridge = bridge_for(unit, stray, coupling, msb_bits) if bridge is None else capacitance("bridge", bridge, True)
    counts, msb = units(msb_bits)
    errors = np.zeros(len(counts)) if errors is None else vector("errors", errors, len(counts), low=-1.0)

    values = unit * counts * (1 + errors)
    top = values[msb].sum() + parasitic
    node = values[~msb].sum() + stray
    link = bridge + coupling
    denominator = node * top + link * (node + top)
    return np.where(msb, values * (node + link), values * link) / denominator


def steps(positive, negative=None, msb_bits=MSB_BITS):
    """Differential step of each switched bit (index 0 to 8), after a decision of 1 (down) and of 0 (up)."""
    parts = elements(msb_bits)
    positive = vector("positive weights", positive, len(parts), low=0.0)
    negative = positive if negative is None else vector("negative weights", negative, len(parts), low=0.0)
    down, up = np.zeros(SWITCHED), np.zeros(SWITCHED)
    for index, part in enumerate(parts):
        # the higher plate loses its VDD half and the lower plate gains its VSS half, and D0 only rises
        if part.bit == 0:
            down[0] += negative[index]
            up[0] += positive[index]
        elif part.start == "vdd":
            down[part.bit] += positive[index]
            up[part.bit] += negative[index]
        else:
            down[part.bit] += negative[index]
            up[part.bit] += positive[index]
    return down, up


CODE_BITS = (np.arange(CODES)[:, None] >> np.arange(BITS)) & 1


def levels(positive, negative=None, msb_bits=MSB_BITS):
    """Input in V/V of VDD against which each code's path decides each bit, one column per code bit.

    A column holds the sum of the steps applied before that decision, with the sign that moves
    the threshold (a step down after a 1 raises it)."""
    down, up = steps(positive, negative, msb_bits)
    chosen = np.where(CODE_BITS[:, 1:] == 1, down, -up)
    found = np.zeros((CODES, BITS))
    found[:, :SWITCHED] = np.cumsum(chosen[:, ::-1], axis=1)[:, ::-1]
    return found


def edges(positive, negative=None, msb_bits=MSB_BITS):
    """Lower and upper input bound of every code, in V/V of VDD, from the levels of its decisions."""
    found = levels(positive, negative, msb_bits)
    high = CODE_BITS == 1
    lower = np.where(high, found, -np.inf).max(axis=1)
    upper = np.where(high, np.inf, found).min(axis=1)
    return lower, upper


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    lsb: float

    @property
    def worst_dnl(self):
        return largest_magnitude(self.dnl)

    @property
    def worst_inl(self):
        return largest_magnitude(self.inl)


def linearity(positive, negative=None, msb_bits=MSB_BITS):
    """DNL of codes 1 to 1022 from their widths and endpoint-fit INL of transitions 1 to 1023, in LSB."""
    lower, upper = edges(positive, negative, msb_bits)
    span = lower[CODES - 1] - lower[1]
    if not span > 0:
        raise SizingError("the weights give no span between the first and last transition")
    lsb = span / (CODES - 2)
    width = np.clip(upper[1:-1] - lower[1:-1], 0.0, None)
    dnl = width / lsb - 1
    inl = (lower[1:] - lower[1]) / lsb - np.arange(CODES - 1)
    return Linearity(dnl, inl, lsb)


def convert(inputs, positive, negative=None, msb_bits=MSB_BITS):
    """The SAR loop: codes of differential inputs given in V/V of VDD."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise SizingError("inputs must be finite numbers, at least one")
    down, up = steps(positive, negative, msb_bits)
    previous = inputs > 0
    codes = previous.astype(int) << SWITCHED
    residue = inputs.copy()
    for bit in range(SWITCHED - 1, -1, -1):
        residue = residue - np.where(previous, down[bit], -up[bit])
        previous = residue > 0
        codes |= previous.astype(int) << bit
    return codes


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SizingError("no value to pick the largest from")
    if not np.all(np.isfinite(values)):
        raise SizingError("a value is not finite")
    return float(np.abs(values).max())


# kT/C and quantisation noise

def sampled_capacitance(unit, parasitic=TOP_PARASITIC, stray=0.0, coupling=0.0, msb_bits=MSB_BITS):
    """Capacitance on one top plate when its switch opens, the LSB-side node floating behind the bridge."""
    counts, msb = units(msb_bits)
    parasitic = capacitance("parasitic", parasitic)
    bridge = bridge_for(unit, stray, coupling, msb_bits) + coupling
    node = unit * counts[~msb].sum() + stray
    return unit * counts[msb].sum() + parasitic + bridge * node / (bridge + node)


def ktc_noise(capacitance_ff, celsius):
    """Differential rms noise in V of two top plates sampled on capacitance_ff each."""
    capacitance_ff = capacitance("sampled capacitance", capacitance_ff, positive=True)
    kelvin = float(celsius) + 273.15
    if not kelvin > 0:
        raise SizingError(f"{celsius} C is below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin / (capacitance_ff * 1e-15))


def quantisation_noise(vdd, weight_sum):
    """rms quantisation noise in V for the LSB of 2*VDD*sum(w)/1023."""
    return 2 * capacitance("vdd", vdd, True) * capacitance("weight sum", weight_sum, True) / (CODES - 1) / math.sqrt(12)


def noise_ratio(unit, vdd=VDD_LOW, celsius=HOT, parasitic=TOP_PARASITIC):
    """kT/C noise power over quantisation noise power."""
    kt = ktc_noise(sampled_capacitance(unit, parasitic), celsius)
    quantisation = quantisation_noise(vdd, weights(unit, parasitic=parasitic).sum())
    return (kt / quantisation) ** 2


def smallest(meets, low=0.01, high=100.0):
    """Smallest value in low..high for which meets() holds, meets being monotonic."""
    if not meets(high):
        raise SizingError(f"no value up to {high} meets the condition")
    if meets(low):
        return low
    for _ in range(60):
        middle = (low + high) / 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return high


def unit_for_noise(vdd=VDD_LOW, celsius=HOT, parasitic=TOP_PARASITIC, share=NOISE_SHARE):
    return smallest(lambda unit: noise_ratio(unit, vdd, celsius, parasitic) <= share)


# mismatch

def variables(msb_bits=MSB_BITS):
    """Area of each random capacitor of one side in units: its elements, then the bridge."""
    counts, _ = units(msb_bits)
    return np.append(counts, 1.0)


def perturbed(relative, unit=1.0, msb_bits=MSB_BITS):
    """Both sides' weights for relative errors of each side's elements and bridge (two rows)."""
    relative = np.asarray(relative, dtype=float)
    count = len(variables(msb_bits))
    if relative.shape != (2, count):
        raise SizingError(f"relative errors must have shape (2, {count}), got {relative.shape}")
    bridge = bridge_for(unit, msb_bits=msb_bits)
    return [
        weights(unit, bridge * (1 + row[-1]), errors=row[:-1], msb_bits=msb_bits)
        for row in relative
    ]


def dnl_sigma(msb_bits=MSB_BITS, step=1e-6):
    """Sigma of each code's DNL for a relative unit sigma of 1, linearised about the ideal array.

    Each capacitor's relative sigma is the unit's divided by the square root of its area in units."""
    area = variables(msb_bits)
    count = len(area)
    variance = np.zeros(CODES - 2)
    for side, index in itertools.product(range(2), range(count)):
        change = np.zeros((2, count))
        change[side, index] = step
        high = linearity(*perturbed(change, msb_bits=msb_bits), msb_bits=msb_bits).dnl
        low = linearity(*perturbed(-change, msb_bits=msb_bits), msb_bits=msb_bits).dnl
        variance += ((high - low) / (2 * step)) ** 2 / area[index]
    return np.sqrt(variance)


def sigma_needed(msb_bits=MSB_BITS, limit=DNL_LIMIT):
    """Relative unit sigma at which the worst code's DNL reaches the limit at 3 sigma (analytic)."""
    return limit / (3 * dnl_sigma(msb_bits).max())


@dataclass(frozen=True)
class MonteCarlo:
    sigma: float
    samples: int
    seed: int
    dnl_sigma: np.ndarray
    within: float

    @property
    def needed(self):
        return self.sigma * DNL_LIMIT / (3 * self.dnl_sigma.max())


def monte_carlo(sigma, samples=2000, seed=1, msb_bits=MSB_BITS):
    """Fixed-seed Monte Carlo of both sides at a relative unit sigma."""
    sigma = capacitance("sigma", sigma, positive=True)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SizingError(f"samples must be a whole number of 2 or more, got {samples!r}")
    area = variables(msb_bits)
    generator = np.random.default_rng(seed)
    found = np.empty((samples, CODES - 2))
    for sample in range(samples):
        relative = generator.standard_normal((2, len(area))) * sigma / np.sqrt(area)
        found[sample] = linearity(*perturbed(relative, msb_bits=msb_bits), msb_bits=msb_bits).dnl
    within = float(np.mean(np.abs(found).max(axis=1) <= DNL_LIMIT))
    return MonteCarlo(sigma, samples, seed, found.std(axis=0), within)


# split ratio

@dataclass(frozen=True)
class Split:
    msb_bits: int
    lsb_bits: int
    units: float
    top_units: float
    sigma: float
    stray: float


def split(msb_bits):
    """Units per side (bridge included), units on the sampled top plate, unit sigma needed and the
    stray that a bridge sized for none tolerates, in units, for one split of the nine switched bits."""
    counts, msb = units(msb_bits)
    bridge = bridge_for(1.0, msb_bits=msb_bits)
    node = counts[~msb].sum()
    return Split(
        msb_bits,
        SWITCHED - msb_bits,
        counts.sum() + bridge,
        counts[msb].sum() + bridge * node / (bridge + node),
        sigma_needed(msb_bits),
        stray_limits(1.0, 0.0, msb_bits)[1],
    )


# bridge and the stray of the LSB-side node

def stray_limits(unit=1.0, designed=0.0, msb_bits=MSB_BITS, limit=DNL_LIMIT):
    """Lowest and highest stray on the LSB-side node that a bridge sized for `designed` keeps within the DNL limit."""
    unit = capacitance("unit", unit, positive=True)
    designed = capacitance("designed stray", designed)
    bridge = bridge_for(unit, designed, msb_bits=msb_bits)

    def passes(stray):
        side = weights(unit, bridge, stray, msb_bits=msb_bits)
        return linearity(side, msb_bits=msb_bits).worst_dnl <= limit

    if not passes(designed):
        raise SizingError(f"the array fails the DNL limit at the designed stray of {designed} fF")
    low, high = designed, designed + 4 * unit
    if passes(high):
        raise SizingError(f"the DNL stays within the limit up to {high} fF of stray")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    highest = low
    if passes(0.0):
        return 0.0, highest
    low, high = 0.0, designed
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    return high, highest


# tolerance stack of the half-unit cells and the bridge

def stack_sides(half_unit, bridge_tolerance, signs, reference="unit", msb_bits=MSB_BITS):
    """Element errors and bridge ratio (see bridge_for) of both sides for one choice of signs.

    The signs are those of the half starting at VDD, the half starting at VSS and the bridge, per side.
    reference "unit" sizes the bridge against one whole MSB-side unit, "half_units" against the
    half-unit cells of the lowest MSB bit, whose error it then takes on."""
    if reference not in ("unit", "half_units"):
        raise SizingError(f"reference must be 'unit' or 'half_units', got {reference!r}")
    half_unit = capacitance("half-unit tolerance", half_unit)
    bridge_tolerance = capacitance("bridge tolerance", bridge_tolerance)
    parts = elements(msb_bits)
    lowest = [index for index, part in enumerate(parts) if part.array == "msb" and part.units == 0.5]
    sides = []
    for side in range(2):
        high, low, bridge_sign = signs[3 * side: 3 * side + 3]
        errors = np.zeros(len(parts))
        errors[lowest] = (high * half_unit, low * half_unit)
        ratio = 1 + bridge_sign * bridge_tolerance
        if reference == "half_units":
            ratio *= 1 + errors[lowest].mean()
        sides.append((errors, ratio))
    return sides


def tolerance_stack(half_unit=HALF_UNIT_TOLERANCE, bridge_tolerance=BRIDGE_TOLERANCE, reference="unit",
                    msb_bits=MSB_BITS):
    """Worst |DNL| and |INL| over every sign of the half-unit and bridge errors on both sides."""
    worst_dnl = worst_inl = 0.0
    for signs in itertools.product((-1, 1), repeat=6):
        sides = stack_sides(half_unit, bridge_tolerance, signs, reference, msb_bits)
        found = [weights(1.0, bridge_for(1.0, msb_bits=msb_bits, ratio=ratio), errors=errors, msb_bits=msb_bits)
                 for errors, ratio in sides]
        result = linearity(*found, msb_bits=msb_bits)
        worst_dnl = max(worst_dnl, result.worst_dnl)
        worst_inl = max(worst_inl, result.worst_inl)
    return worst_dnl, worst_inl


def stack_limit(reference="unit", msb_bits=MSB_BITS):
    """Tolerance, the same for the half-unit cells and the bridge, at which the worst DNL reaches the limit."""
    low, high = 0.0, 0.1
    if tolerance_stack(high, high, reference, msb_bits)[0] <= DNL_LIMIT:
        raise SizingError("a 10 % stack still meets the DNL limit")
    for _ in range(40):
        middle = (low + high) / 2
        if tolerance_stack(middle, middle, reference, msb_bits)[0] <= DNL_LIMIT:
            low = middle
        else:
            high = middle
    return low


def stack_with_gain(gain, half_unit=HALF_UNIT_TOLERANCE, bridge_tolerance=BRIDGE_TOLERANCE, msb_bits=MSB_BITS):
    """Worst |DNL| of the tolerance stack with a further relative gain error of each LSB side, either way."""
    worst = 0.0
    for signs in itertools.product((-1, 1), repeat=8):
        sides = stack_sides(half_unit, bridge_tolerance, signs[:6], msb_bits=msb_bits)
        found = []
        for (errors, ratio), sign in zip(sides, signs[6:]):
            bridge = bridge_for(1.0, msb_bits=msb_bits, ratio=ratio * (1 + sign * gain))
            found.append(weights(1.0, bridge, errors=errors, msb_bits=msb_bits))
        worst = max(worst, linearity(*found, msb_bits=msb_bits).worst_dnl)
    return worst


def stray_room(half_unit=HALF_UNIT_TOLERANCE, bridge_tolerance=BRIDGE_TOLERANCE, msb_bits=MSB_BITS):
    """Change of the LSB-side node's stray, in units and either way, that the DNL limit leaves over the
    worst tolerance stack; the sides may change in the same or in opposite directions."""
    low, high = 0.0, 0.2
    if stack_with_gain(0.0, half_unit, bridge_tolerance, msb_bits) > DNL_LIMIT:
        raise SizingError("the tolerance stack alone fails the DNL limit")
    for _ in range(30):
        middle = (low + high) / 2
        if stack_with_gain(middle, half_unit, bridge_tolerance, msb_bits) <= DNL_LIMIT:
            low = middle
        else:
            high = middle
    # a stray change of delta scales the LSB side by 1/(1 + delta/held), held being the node and the bridge
    counts, msb = units(msb_bits)
    held = counts[~msb].sum() + bridge_for(1.0, msb_bits=msb_bits)
    return held * low / (1 + low)


# the reset device of the LSB-side node

def oxide():
    """Gate oxide capacitance of nfet_01v8 in fF/um2."""
    return EPSILON_OX / NFET_CAPACITANCE["toxe"] * 1e3


def reset_charge(vdd=VDD_HIGH, threshold=RESET_THRESHOLD["ff_hot"], width=RESET_DEVICE[0], length=RESET_DEVICE[1]):
    """Charge in fC that the reset NMOS leaves on the node as it opens.

    Its whole channel charge at a gate of VDD over a source and drain at VSS goes to the node,
    and so does the overlap charge of the gate's last swing from its threshold down to VSS."""
    vdd = capacitance("vdd", vdd, True)
    threshold = capacitance("threshold", threshold)
    width = capacitance("width", width, True)
    length = capacitance("length", length, True)
    channel = oxide() * width * length * max(vdd - threshold, 0.0)
    overlap = NFET_CAPACITANCE["cgso"] * 1e9 * width * threshold
    return {"channel": channel, "overlap": overlap, "total": channel + overlap}


def worst_corner(charges):
    """Corner whose reset charge is largest, of a {corner: charge} mapping."""
    if not charges:
        raise SizingError("no corner to pick from")
    for corner, charge in charges.items():
        capacitance(f"charge at {corner}", charge)
    return max(charges, key=lambda corner: charges[corner])


def junction(voltage, width=RESET_DEVICE[0]):
    """Drain junction capacitance of the reset NMOS in fF at a reverse bias in V."""
    parameters = NFET_CAPACITANCE
    zero_bias = parameters["cjs"] * width * STRIP_UM * 1e3 + parameters["cjsws"] * 2 * (width + STRIP_UM) * 1e9
    return zero_bias / (1 + capacitance("reverse bias", voltage) / parameters["pbs"]) ** parameters["mjs"]


def node_range(unit, vdd=VDD_HIGH, charge=0.0, stray=0.0, parasitic=0.0, coupling=0.0, msb_bits=MSB_BITS):
    """Lowest and highest voltage of the LSB-side node over conversions of inputs at either rail.

    The node is reset to VSS with every LSB-side bottom plate at VSS and the top plate held by its
    switch, takes the reset charge, and rises as the VDD halves of the LSB side are raised. After
    sampling, an input at VDD pulls every VDD half down and an input at VSS raises every VSS half and D0."""
    unit = capacitance("unit", unit, positive=True)
    vdd = capacitance("vdd", vdd, True)
    charge = capacitance("charge", charge)
    stray = capacitance("stray", stray)
    parasitic = capacitance("parasitic", parasitic)
    coupling = capacitance("coupling", coupling)
    parts = elements(msb_bits)
    counts, msb = units(msb_bits)
    values = unit * counts
    link = bridge_for(unit, stray, coupling, msb_bits) + coupling
    top = values[msb].sum() + parasitic
    node = values[~msb].sum() + stray
    denominator = node * top + link * (node + top)
    # transfer of a bottom-plate step to the node with the top plate floating
    transfer = np.where(msb, values * link, values * (top + link)) / denominator
    held = node + link
    raised = np.array([part.array == "lsb" and part.start == "vdd" and part.bit > 0 for part in parts])
    start = -charge / held + vdd * values[raised].sum() / held
    falling = np.array([part.start == "vdd" and part.bit > 0 for part in parts])
    rising = ~falling
    return float(start - vdd * transfer[falling].sum()), float(start + vdd * transfer[rising].sum())


def excursion(unit, vdd=VDD_HIGH, charge=0.0, **options):
    """Largest distance in V beyond a rail of the LSB-side node (negative when it stays inside)."""
    low, high = node_range(unit, vdd, charge, **options)
    return max(-low, high - vdd)


def unit_for_excursion(charge, vdd=VDD_HIGH, limit=EXCURSION_LIMIT):
    return smallest(lambda unit: excursion(unit, vdd, charge) <= limit)


# common mode of the top plates

def common_mode_d0(unit=1.0, parasitic=TOP_PARASITIC):
    """Common-mode rise in LSB when D0 alone is raised on the lower side."""
    weight = weights(unit, parasitic=parasitic)
    lsb = linearity(weight).lsb
    return weight[-1] / 2 / lsb


def common_mode_halves(sigma, systematic=0.0, msb_bits=MSB_BITS):
    """Common-mode movement in LSB over one conversion from the halves of each bit.

    Returns the sigma for a random relative unit sigma, and the shift when every VSS half is larger than
    its VDD half by `systematic` (relative), which adds up over the bits in the worst case."""
    sigma = capacitance("sigma", sigma)
    systematic = capacitance("systematic", systematic)
    parts = elements(msb_bits)
    weight = weights(1.0, msb_bits=msb_bits)
    lsb = linearity(weight, msb_bits=msb_bits).lsb
    variance = shift = 0.0
    for part, value in zip(parts, weight):
        if part.bit == 0:
            continue
        # each step lowers one plate by its VDD half and lifts the other by its VSS half
        variance += (value / 2) ** 2 * sigma ** 2 / part.units
        if part.start == "vss":
            shift += value * systematic / 2
    return math.sqrt(variance) / lsb, shift / lsb


# hand figure of the fringe unit

def fringe_fraction(overlap, near, far):
    """Share of an edge's fringe that Magic gives to a shape from near to far beyond the edge."""
    mult = FRINGE_MULT * overlap
    return 0.6366 * (math.atan(mult * far) - math.atan(mult * near))


def hand_capacitance(width, spacing, fingers, length, frame, spine, lower_spine=None, height=None,
                     layers=METALS, crossing=0.0):
    """Top-to-bottom plate capacitance of the fringe unit in fF by the terms of Magic's extraction rules.

    Lengths in um. spine is the met3 spine's width and lower_spine that of the met1 and met2 spines (the
    same unless given). height is the frame's outer height; left out, the finger tips lie one spacing
    from the opposite edge. crossing is the width of a met4 exit of the top plate that crosses the
    frame; a pad over the spine alone adds nothing."""
    width = capacitance("finger width", width, True)
    spacing = capacitance("finger spacing", spacing, True)
    length = capacitance("finger length", length, True)
    frame = capacitance("frame", frame, True)
    spine = capacitance("spine", spine, True)
    lower_spine = spine if lower_spine is None else capacitance("lower spine", lower_spine, True)
    crossing = capacitance("crossing", crossing)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2:
        raise SizingError(f"fingers (top fingers) must be a whole number of 2 or more, got {fingers!r}")
    layers = tuple(layers)
    if not layers or any(layer not in METALS for layer in layers) or layers != METALS[METALS.index(layers[0]):]:
        raise SizingError(f"layers must be a run of {', '.join(METALS)} that ends at m3, got {layers}")
    if lower_spine > spine:
        raise SizingError("the met1 and met2 spines can't be wider than the met3 spine")
    if height is None:
        tip = spacing
    else:
        tip = capacitance("height", height, True) - 2 * frame - spacing - spine - length
        if tip < spacing - 1e-9:
            raise SizingError(f"a height of {height} um leaves the finger tips {tip:.3f} um from the opposite edge")

    inner = (2 * fingers - 1) * width + 2 * fingers * spacing
    run = inner - 2 * spacing
    overhang = spine - lower_spine
    terms = {"sidewall": 0.0, "overlap": 0.0, "fringe": 0.0, "frame_fringe": 0.0, "exit": 0.0}

    for metal in METALS:
        layer_spine = spine if metal == "m3" else lower_spine
        # top-plate edges as (length, gap to the bottom plate, gap to the nearest shape)
        facing = [
            (2 * layer_spine, spacing, spacing),
            (run, spacing + spine - layer_spine, spacing + spine - layer_spine),
        ]
        if metal in layers:
            facing += [
                ((2 * fingers - 2) * max(length - tip, 0.0), spacing, spacing),
                (2 * length, spacing, spacing),
                ((2 * fingers - 1) * width, tip, tip),
                ((2 * fingers - 2) * spacing, length + tip, length + tip),
            ]
            loose = (2 * fingers - 2) * min(tip, length)
        else:
            facing.append((run, length + tip, length + tip))
            loose = 0.0
        value, offset = SIDEWALL[metal]
        terms["sidewall"] += sum(value * edge / (gap + offset) for edge, gap, _ in facing if gap <= SIDE_HALO)

        # fringe through the gaps onto the floor
        reach = [(edge, nearest) for edge, _, nearest in facing] + [(loose, 2 * spacing + width)]
        terms["fringe"] += sum(FRINGE_LI[metal] * edge * fringe_fraction(OVERLAP_LI[metal], 0.0, nearest)
                               for edge, nearest in reach)

    # top plate over the floor
    terms["overlap"] += OVERLAP_LI["m1"] * run * lower_spine + OVERLAP_LI[layers[0]] * fingers * width * length
    terms["overlap"] += OVERLAP_LI["m3"] * run * overhang

    # frame edges onto the wider met3 spine
    if overhang > 0:
        for metal, (value, overlap) in FRINGE_UP.items():
            terms["frame_fringe"] += value * run * fringe_fraction(overlap, spacing, spacing + overhang)

    # met4 exit over the frame
    if crossing:
        value, overlap = FRINGE_M4
        terms["exit"] = overlap * crossing * frame + 2 * value * frame * fringe_fraction(overlap, 0.0, SIDE_HALO)

    figures = {name: term / 1000 for name, term in terms.items()}
    figures["total"] = sum(figures.values())
    return figures


def finger_length_for(target, width, spacing, fingers, frame, spine, lower_spine=None, layers=METALS, crossing=0.0):
    """Finger length in um that gives the target hand figure in fF, the tips one spacing from the opposite edge."""
    target = capacitance("target", target, True)

    def value(length):
        return hand_capacitance(width, spacing, fingers, length, frame, spine, lower_spine, None, layers,
                                crossing)["total"]

    low, high = SHORTEST_FINGER, 100.0
    if value(low) > target:
        raise SizingError(f"{fingers} fingers already give {value(low):.3f} fF at the shortest length")
    if value(high) < target:
        raise SizingError(f"{fingers} fingers give only {value(high):.3f} fF at {high} um")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < target else (low, middle)
    return high


def chosen_unit(*needs, step=UNIT_STEP):
    """Smallest multiple of step (fF) that meets every need (each a least unit in fF)."""
    if not needs:
        raise SizingError("no need to meet")
    largest = max(capacitance("need", need, True) for need in needs)
    return math.ceil(largest / step - 1e-9) * step


# the study

def study(samples=2000, seed=1):
    """The figures of the study as (name, value) pairs, in the order the document quotes them."""
    found = []

    def put(name, value):
        found.append((name, value))

    # matching
    needed = sigma_needed()
    put("sigma_needed_analytic_pct", 100 * needed)
    trial = monte_carlo(needed, samples, seed)
    put("monte_carlo_samples", samples)
    put("monte_carlo_seed", seed)
    put("sigma_needed_monte_carlo_pct", 100 * trial.needed)
    put("monte_carlo_within_limit", trial.within)
    sigma = dnl_sigma()
    put("worst_code", int(np.argmax(sigma)) + 1)

    # split ratio
    for msb_bits in (3, 4, 5, 6):
        found_split = split(msb_bits)
        label = f"split_{found_split.msb_bits}_{found_split.lsb_bits}"
        put(f"{label}_units", found_split.units)
        put(f"{label}_top_units", found_split.top_units)
        put(f"{label}_sigma_pct", 100 * found_split.sigma)
        put(f"{label}_stray_units", found_split.stray)

    # bridge
    allowed = stray_limits(1.0, 0.0)[1]
    put("stray_one_unit_bridge_units", allowed)
    for label, stray in (("inside", allowed - 0.01), ("past", allowed + 0.01), ("1p3_units", 1.3)):
        result = linearity(weights(1.0, 1.0, stray))
        put(f"stray_{label}_dnl_lsb", result.worst_dnl)
        put(f"stray_{label}_inl_lsb", result.worst_inl)
    result = linearity(weights(1.0, 2.0))
    put("bridge_plus_one_dnl_lsb", result.worst_dnl)
    put("bridge_plus_one_inl_lsb", result.worst_inl)
    low, high = stray_limits(1.0, 1.0)
    put("stray_sized_for_one_unit_low_units", low)
    put("stray_sized_for_one_unit_high_units", high)

    # tolerance stack
    for label, half_unit, bridge_tolerance, reference in (
        ("plan", HALF_UNIT_TOLERANCE, BRIDGE_TOLERANCE, "unit"),
        ("one_pct_unit", 0.01, 0.01, "unit"),
        ("one_pct_half_units", 0.01, 0.01, "half_units"),
    ):
        dnl, inl = tolerance_stack(half_unit, bridge_tolerance, reference)
        put(f"stack_{label}_dnl_lsb", dnl)
        put(f"stack_{label}_inl_lsb", inl)
    put("stack_limit_unit_pct", 100 * stack_limit("unit"))
    put("stack_limit_half_units_pct", 100 * stack_limit("half_units"))
    room = stray_room()
    put("stray_room_units", room)

    # reset device and the LSB-side node
    put("oxide_ff_per_um2", oxide())
    charges = {}
    for corner, threshold in RESET_THRESHOLD.items():
        charge = reset_charge(VDD_HIGH, threshold)
        charges[corner] = charge["total"]
        put(f"reset_channel_fc_{corner}", charge["channel"])
        put(f"reset_total_fc_{corner}", charge["total"])
    corner = worst_corner(charges)
    put(f"excursion_mv_1ff_{corner}", 1000 * excursion(1.0, VDD_HIGH, charges[corner]))
    put("excursion_mv_1ff_0p6fc", 1000 * excursion(1.0, VDD_HIGH, 0.6))
    unit_excursion = unit_for_excursion(charges[corner])
    put("unit_for_excursion_ff", unit_excursion)
    put("unit_for_excursion_0p6fc_ff", unit_for_excursion(0.6))
    swing = junction(0.0) - junction(VDD_HIGH)
    put("reset_junction_ff_0v", junction(0.0))
    put("reset_junction_swing_ff", swing)
    unit_room = swing / room
    put("unit_for_bridge_room_ff", unit_room)

    # kT/C
    unit_noise = unit_for_noise()
    put("unit_for_ktc_ff", unit_noise)

    # the unit
    unit = chosen_unit(unit_noise, unit_excursion, unit_room)
    put("unit_ff", unit)
    put("bridge_ff", bridge_for(unit))
    put("sampled_ff", sampled_capacitance(unit))
    weight = weights(unit, parasitic=TOP_PARASITIC)
    put("weight_sum", weight.sum())
    for celsius, label in ((HOT, "125c"), (COLD, "m40c")):
        put(f"ktc_uv_{label}", 1e6 * ktc_noise(sampled_capacitance(unit), celsius))
    put("quantisation_uv_1v62", 1e6 * quantisation_noise(VDD_LOW, weight.sum()))
    put("noise_ratio_125c_1v62", noise_ratio(unit))
    put("noise_ratio_m40c_1v62", noise_ratio(unit, celsius=COLD))
    low, high = node_range(unit, VDD_HIGH, charges[corner])
    put("node_low_mv", 1000 * low)
    put("node_high_mv", 1000 * high)

    # common mode
    lsb_mv = 1000 * 2 * VDD_NOMINAL * weight.sum() / (CODES - 1)
    put("lsb_mv_1v8", lsb_mv)
    put("cm_d0_lsb", common_mode_d0(unit))
    put("cm_d0_mv_1v8", common_mode_d0(unit) * lsb_mv)
    random, shift = common_mode_halves(needed, 0.01)
    put("cm_halves_3sigma_lsb", 3 * random)
    put("cm_halves_3sigma_mv_1v8", 3 * random * lsb_mv)
    put("cm_halves_per_pct_lsb", shift)
    put("cm_halves_per_pct_mv_1v8", shift * lsb_mv)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the DAC sizing study, one 'name = value' line each.")
    parser.add_argument("--samples", type=int, default=2000, help="Monte Carlo samples (default 2000)")
    parser.add_argument("--seed", type=int, default=1, help="Monte Carlo seed (default 1)")
    parser.add_argument(
        "--hand", nargs=8, type=float, metavar=("W", "S", "N", "L", "FRAME", "SPINE", "LOWER_SPINE", "CROSSING"),
        help="print only the hand figure of a fringe unit (lengths in um)",
    )
    parser.add_argument("--layers", nargs="+", default=list(METALS), help="finger layers of --hand (default m1 m2 m3)")
    options = parser.parse_args(argv)
    if options.hand:
        width, spacing, fingers, length, frame, spine, lower_spine, crossing = options.hand
        if fingers != int(fingers):
            parser.error(f"N must be a whole number, got {fingers}")
        try:
            found = hand_capacitance(width, spacing, int(fingers), length, frame, spine, lower_spine,
                                     layers=options.layers, crossing=crossing)
        except SizingError as error:
            parser.error(str(error))
        figures = [(f"hand_{name}_ff", value) for name, value in found.items()]
    else:
        figures = study(options.samples, options.seed)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
