"""Hand calculation of the StrongARM comparator, and the bench run that it is held against."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from dufpal.blocks import strongarm
from dufpal.primitives import diffpair
from dufpal.spice import STRIP_UM

EPSILON_OX = 3.9 * 8.854e-12

# capacitance parameters of nshort_model and pshort_model in the kit's device models
NFET_CAPACITANCE = {"toxe": 4.148e-9, "cgso": 2.449068e-10, "cjs": 1.35e-3, "cjsws": 3.67354204e-11, "mjs": 0.44, "pbs": 0.729}
PFET_CAPACITANCE = {"toxe": 4.23e-9, "cgso": 5.248925e-11, "cjs": 7.408e-4, "cjsws": 9.888892e-11, "mjs": 0.34629, "pbs": 0.6587}

# threshold mismatch of the kit's device models (sw_mm_vth0_*), in V um
NFET_MISMATCH = 3.356e-3
PFET_MISMATCH = 5.856e-3

# square-law fits of single devices of 1 um width (k' in A/V^2, threshold in V), by corner and length;
# worked from ngspice drain currents at |vgs| of 0.9 V and 1.2 V with |vds| = vdd
SQUARE_LAW = {
    "tt": {"n": {0.15: (137.7e-6, 0.581), 0.5: (181.1e-6, 0.585)}, "p": {0.15: (36.4e-6, 0.485), 0.5: (42.6e-6, 0.829)}},
    "ss_hot": {"n": {0.15: (93.1e-6, 0.564), 0.5: (116.0e-6, 0.536)}, "p": {0.15: (28.3e-6, 0.388), 0.5: (40.7e-6, 0.709)}},
}

# process, supply and temperature of the corners that the hand calculation covers
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 125)}

# input common modes about vdd/2, at the two ends of the comparator bench and
# at the two levels between which the offset bench takes the shift
BENCH_LEVELS = (-0.055, 0.06)
SHIFT_LEVELS = (0.05, 0.06)


class HandError(Exception):
    """A bench run or an input that gives no usable figure, with the reason."""


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    fingers: int


def devices(design):
    """The devices of a checked description as Device records, the pair as one side."""
    found = {}
    for name, kind in strongarm.KINDS.items():
        # records of runs made before the tail precharge and limit were drawn have neither
        values = design["devices"].get(name)
        if values is None:
            continue
        found[name] = Device(kind[0], values["w"], values["l"], values["fingers"])
    pair = design["devices"]["input_pair"]
    found["input_pair"] = Device("n", pair["w"], pair["l"], diffpair.FINGERS_PER_UNIT * pair["pattern"].count("A"))
    found["dummy"] = Device("n", pair["w"], pair["l"], 2 * pair["dummies"])
    return found


def parameters(kind):
    return NFET_CAPACITANCE if kind == "n" else PFET_CAPACITANCE


def oxide(kind):
    """Gate oxide capacitance in F/um2."""
    return EPSILON_OX / parameters(kind)["toxe"] * 1e-12


def gate(device):
    """Channel and both overlaps of all fingers, in F."""
    per_finger = oxide(device.kind) * device.w * device.l + 2 * parameters(device.kind)["cgso"] * device.w * 1e-6
    return device.fingers * per_finger


def overlap(device):
    return device.fingers * parameters(device.kind)["cgso"] * device.w * 1e-6


def junction(device, swing):
    """Drain or source junction of all fingers, averaged over a swing from 0 V to swing."""
    p = parameters(device.kind)
    zero_bias = p["cjs"] * device.w * STRIP_UM * 1e-12 + p["cjsws"] * 2 * (device.w + STRIP_UM) * 1e-6
    m, pb = p["mjs"], p["pbs"]
    factor = pb ** m * ((pb + swing) ** (1 - m) - pb ** (1 - m)) / ((1 - m) * swing)
    return device.fingers * zero_bias * factor


def capacitances(design, vdd):
    """Switched capacitance of each node group, in F."""
    d = devices(design)
    if "tail_reset" not in d:
        raise HandError("the description has no tail_reset, whose precharge sets the tail swing")
    clock = (
        gate(d["tail"]) + 4 * gate(d["reset"])
        + junction(d["clock_n"], vdd) + junction(d["clock_p"], vdd)
        + 2 * (overlap(d["clock_n"]) + overlap(d["clock_p"]))
    )
    drain_node = (
        junction(d["input_pair"], vdd) + overlap(d["input_pair"])
        + junction(d["latch_n"], vdd) + overlap(d["latch_n"]) + junction(d["reset"], vdd)
    )
    output_node = (
        junction(d["latch_n"], vdd) + junction(d["latch_p"], vdd) + junction(d["reset"], vdd)
        + gate(d["latch_n"]) + gate(d["latch_p"]) + gate(d["buffer_n"]) + gate(d["buffer_p"])
    )
    inverter_output = (
        junction(d["buffer_n"], vdd) + junction(d["buffer_p"], vdd) + gate(d["nor_n"]) + gate(d["nor_p"])
    )
    latch_output = (
        2 * junction(d["nor_n"], vdd) + junction(d["nor_p"], vdd) + gate(d["nor_n"]) + gate(d["nor_p"])
    )
    tail_node = (
        2 * gate(d["input_pair"]) + 2 * junction(d["input_pair"], vdd) + junction(d["tail"], vdd)
        + gate(d["dummy"]) + 2 * junction(d["dummy"], vdd)
        + junction(d["tail_reset"], vdd) + overlap(d["tail_reset"])
    )
    return {
        "clock": clock,
        "drain_node": drain_node,
        "output_node": output_node,
        "inverter_output": inverter_output,
        "latch_output": latch_output,
        "tail_node": tail_node,
    }


def tail_level(design, corner):
    """Level to which the precharge nfets lift the tail node in reset, one threshold below vdd."""
    _, threshold = law(corner, "n", design["devices"]["tail_reset"]["l"])
    return max(supply(corner) - threshold, 0.0)


def energy_parts(design, vdd, corner, common_mode):
    """(Cclock + Cinternal)*vdd^2 at one common mode, with the tail node as its share of a full swing.

    The precharge sets the tail level whatever the common mode, which then moves only the
    pair's channel charge, and that is left out."""
    c = capacitances(design, vdd)
    internal = (
        2 * c["drain_node"] + 2 * c["output_node"] + c["inverter_output"] + c["latch_output"]
        + c["tail_node"] * tail_level(design, corner) / vdd
    )
    return {"clock": c["clock"], "internal": internal, "energy": (c["clock"] + internal) * vdd ** 2}


def common_modes(vdd, levels=BENCH_LEVELS):
    return [vdd / 2 + level for level in levels]


def energy(design, vdd, corner="tt"):
    """Largest supply energy per decision of the two common modes of the comparator bench, in J."""
    return largest(energy_parts(design, vdd, corner, level)["energy"] for level in common_modes(vdd))


def largest(values):
    values = list(values)
    if not values:
        raise HandError("no value to pick the largest from")
    return max(values)


def supply(corner):
    try:
        return CORNERS[corner][1]
    except KeyError:
        raise HandError(f"no settings for corner {corner!r}") from None


def law(corner, kind, length):
    """k' and threshold of the fit whose length lies nearest."""
    try:
        fits = SQUARE_LAW[corner][kind]
    except KeyError:
        raise HandError(f"no square-law fit for corner {corner!r}") from None
    nearest = min(fits, key=lambda fitted: abs(fitted - length))
    return fits[nearest]


def saturation_current(device, corner, overdrive_from):
    k, threshold = law(corner, device.kind, device.l)
    overdrive = max(overdrive_from - threshold, 0.0)
    return 0.5 * k * device.w * device.fingers / device.l * overdrive ** 2


def tail_beta(design, corner):
    """k'*W/L of the clocked tail, in series with the limit under it where there is one.

    Both have their gates at vdd while the pair integrates, so in triode they act as one device of
    the series conductance. Records of runs made before the limit was drawn have none."""
    d = devices(design)
    k_tail, _ = law(corner, "n", d["tail"].l)
    beta = k_tail * d["tail"].w * d["tail"].fingers / d["tail"].l
    if "tail_limit" in d:
        k_limit, _ = law(corner, "n", d["tail_limit"].l)
        limit = k_limit * d["tail_limit"].w * d["tail_limit"].fingers / d["tail_limit"].l
        beta = 1 / (1 / beta + 1 / limit)
    return beta


def tail_current(design, corner, common_mode):
    """Current of the clocked tail into the pair, from the tail in triode against the pair in saturation."""
    d = devices(design)
    vdd = supply(corner)
    _, vt_tail = law(corner, "n", d["tail"].l)
    k_pair, vt_pair = law(corner, "n", d["input_pair"].l)
    beta_tail = tail_beta(design, corner)
    beta_pair = k_pair * d["input_pair"].w * 2 * d["input_pair"].fingers / d["input_pair"].l

    def difference(source):
        overdrive_tail = vdd - vt_tail
        drain = min(source, overdrive_tail)
        through_tail = beta_tail * (overdrive_tail * drain - drain ** 2 / 2)
        through_pair = 0.5 * beta_pair * max(common_mode - source - vt_pair, 0.0) ** 2
        return through_tail - through_pair

    low, high = 0.0, max(common_mode - vt_pair, 0.0)
    for _ in range(60):
        middle = (low + high) / 2
        if difference(middle) < 0:
            low = middle
        else:
            high = middle
    source = (low + high) / 2
    return 0.5 * beta_pair * max(common_mode - source - vt_pair, 0.0) ** 2


def pair_gain(design, corner, common_mode):
    """Gain of the integration phase, gm of one pair side times the latch nfet threshold over half the tail current."""
    d = devices(design)
    current = tail_current(design, corner, common_mode)
    k_pair, _ = law(corner, "n", d["input_pair"].l)
    _, vt_latch = law(corner, "n", d["latch_n"].l)
    beta_side = k_pair * d["input_pair"].w * d["input_pair"].fingers / d["input_pair"].l
    gm = math.sqrt(2 * beta_side * current / 2)
    return gm * vt_latch / (current / 2)


def decision_parts(design, corner, common_mode, input_volts):
    """Clock inverter, integration, regeneration and output logic delays, in s."""
    vdd = supply(corner)
    d = devices(design)
    c = capacitances(design, vdd)
    current = tail_current(design, corner, common_mode)
    _, vt_latch_n = law(corner, "n", d["latch_n"].l)
    _, vt_latch_p = law(corner, "p", d["latch_p"].l)

    # clock inverter
    clock = c["clock"] * vdd / 2 / saturation_current(d["clock_p"], corner, vdd)

    # the tail falls from its precharge level until the pair conducts
    _, vt_pair = law(corner, "n", d["input_pair"].l)
    fall = max(tail_level(design, corner) - (common_mode - vt_pair), 0.0)
    _, vt_tail = law(corner, "n", d["tail"].l)
    discharge = 0.5 * tail_beta(design, corner) * (vdd - vt_tail) ** 2
    precharge = c["tail_node"] * fall / discharge

    # integration
    drain = c["drain_node"] + oxide("n") * d["latch_n"].w * d["latch_n"].l * d["latch_n"].fingers
    integration = (drain * vt_latch_n + (drain + c["output_node"]) * vt_latch_p) / (current / 2)

    # regeneration; the saturated pair degenerates the latch nfets, so the pfets set the time constant
    k_p, _ = law(corner, "p", d["latch_p"].l)
    transconductance = math.sqrt(2 * k_p * d["latch_p"].w * d["latch_p"].fingers / d["latch_p"].l * current / 2)
    time_constant = c["output_node"] / transconductance
    start = min(pair_gain(design, corner, common_mode) * input_volts, vdd / 2)
    regeneration = time_constant * math.log(vdd / 2 / start)

    # output inverter and sr latch, each its own swing plus half its input ramp
    pull_up = saturation_current(d["buffer_p"], corner, vdd)
    inverter = c["inverter_output"] * vdd / 2 / pull_up + time_constant
    inverter_ramp = c["inverter_output"] * vdd / pull_up
    pull_down = saturation_current(d["nor_n"], corner, vdd)
    falling = c["latch_output"] * vdd / 2 / pull_down + inverter_ramp / 2
    falling_ramp = c["latch_output"] * vdd / pull_down
    rising = c["latch_output"] * 0.9 * vdd / (saturation_current(d["nor_p"], corner, vdd) / 2) + falling_ramp / 2
    latch = falling + rising
    return {"clock": clock, "precharge": precharge, "integration": integration, "regeneration": regeneration,
            "inverter": inverter, "latch": latch}


def decision_time(design, corner, alpha):
    """Slowest decision of the two common modes of the comparator bench for half an LSB of 2*vdd/1024*alpha, in s."""
    vdd = supply(corner)
    half_lsb = 0.5 * 2 * vdd / 1024 * alpha
    return largest(sum(decision_parts(design, corner, level, half_lsb).values()) for level in common_modes(vdd))


def mismatch_sigma(kind, w, l, mult=1):
    """Threshold sigma of one device in V, as the kit's models scale it with W*L (lengths in um)."""
    if kind == "n":
        size = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return NFET_MISMATCH / math.sqrt(w * l * mult) * size
    if kind == "p":
        return PFET_MISMATCH / math.sqrt(w * l * mult)
    raise HandError(f"device kind {kind!r} is neither n nor p")


def offset_sigma(design, corner="tt"):
    """Input offset sigma at vdd/2, and sigma of its shift between the two levels of the offset bench, in V.

    Only the pair and the latch nfets are counted. Every finger is its own instance with its
    own threshold, so one side of n fingers has the sigma of mult = n."""
    d = devices(design)
    vdd = supply(corner)
    pair_side, latch_side = d["input_pair"], d["latch_n"]
    pair = math.sqrt(2) * mismatch_sigma("n", pair_side.w, pair_side.l, pair_side.fingers)
    latch = math.sqrt(2) * mismatch_sigma("n", latch_side.w, latch_side.l, latch_side.fingers)
    gain = pair_gain(design, corner, vdd / 2)
    low, high = (pair_gain(design, corner, level) for level in common_modes(vdd, SHIFT_LEVELS))
    return {
        "pair": pair,
        "latch": latch / gain,
        "offset": math.hypot(pair, latch / gain),
        "shift": latch * abs(1 / high - 1 / low),
    }


def agrees(hand, simulated, low=0.7, high=1.4):
    """True when the simulated figure lies within low to high times the hand figure."""
    if not (isinstance(hand, (int, float)) and isinstance(simulated, (int, float))):
        raise HandError(f"figures must be numbers, got {hand!r} and {simulated!r}")
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0:
        raise HandError(f"figures must be finite and the hand figure positive, got {hand!r} and {simulated!r}")
    return low <= simulated / hand <= high


def deck_alpha(path):
    """alpha_min as a bench deck writes it in its .param line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"{path}: can't be read ({error.strerror})") from None
    found = re.findall(r"^\.param\s+alpha_min\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise HandError(f"{path}: expected one '.param alpha_min=' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise HandError(f"{path}: alpha_min {found[0]!r} is not a number") from None


FAILURE_MARKS = ("failed:", "Timestep too small", "simulation(s) aborted", "singular matrix", "fatal error")


def figures(log, names):
    """The named figures of a bench log, each printed once as 'name = number'."""
    for line in log.splitlines():
        if any(mark in line for mark in FAILURE_MARKS):
            raise HandError(f"the run failed: {line.strip()}")
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(.*)$", log, re.M)
        if len(values) != 1:
            raise HandError(f"figure {name} printed {len(values)} times, expected once")
        try:
            value = float(values[0].strip())
        except ValueError:
            raise HandError(f"figure {name} is not a number: {values[0].strip()!r}") from None
        if not math.isfinite(value):
            raise HandError(f"figure {name} is not finite: {value}")
        found[name] = value
    return found


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_bench(bench, netlist, corner, folder, names, pdk_root=None):
    """Runs a bench deck on a netlist with a header of the kit's library at the corner, and returns its figures."""
    try:
        process, vdd, temp = CORNERS[corner]
    except KeyError:
        raise HandError(f"no settings for corner {corner!r}") from None
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandError("PDK_ROOT is not set, so the kit's library can't be found")
    pdk_root = Path(pdk_root)
    library = pdk_root / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise HandError(f"the kit's combined library is missing: {library}")
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on PATH")
    try:
        title, body = Path(bench).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise HandError(f"{bench}: can't be read as a deck ({error})") from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = (
        f"{title}\n.lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n"
        f".include {Path(netlist).resolve()}\n"
    )
    deck = folder / f"{Path(bench).stem}_{corner}.sp"
    deck.write_text(header + body)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise HandError(f"ngspice exited with {result.returncode} on {deck.name}")
    return figures(log, names)
