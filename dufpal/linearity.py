"""Line weights and cross-side responses of the extracted split DAC from one transient run and the DNL and INL they
give, as a sign-off command bench."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dufpal import dac_sizing, sar

CELL = "split_dac"
PORTS_BEFORE_LINES = "vinp vinn topp topn sample sampleb reset"

# times in ns
RESET_END = 15.0
LSB_RAISE = 20.0
SAMPLE_END = 250.0
EDGE = 0.2
# the operating point is taken in hold; sampleb falls at HOLD_END and sample rises a non-overlap later
HOLD_END = 1.0
GAP = 1.0
FIRST_STEP = 290.0
STEP = 40.0
READ_AHEAD = 0.5

OTHER = {"p": "n", "n": "p"}

DECK = "linearity.sp"
LOG = "linearity.log"
WEIGHTS = "weights.json"


class LinearityError(Exception):
    """A run that gives no figure, with the reason."""


def line_kinds():
    """For each line: whether it rises (LOW to HIGH) when stepped, and whether it is raised to VDD during tracking."""
    kinds = {}
    for line, part in zip(sar.LINES, dac_sizing.elements()):
        rises = part.start == "vdd"
        kinds[line] = (rises, rises and part.array == "lsb")
    return kinds


def order():
    """The 34 (line, side) steps in turn.

    Within each bit, side p falls and comes back while side n rises and comes back. Each top plate then
    leaves mid-scale by the weight of one half at most. d0 rises on both sides last."""
    found = []
    for rising, falling in zip(sar.LINES[0:-1:2], sar.LINES[1:-1:2]):
        found += [(rising, "p"), (falling, "n"), (falling, "p"), (rising, "n")]
    return found + [("d0", "p"), ("d0", "n")]


def step_time(index):
    return FIRST_STEP + STEP * index


def source(line, side, index):
    """Voltage source of one bit line, stepped at its turn."""
    rises, raised = line_kinds()[line]
    at = step_time(index)
    if rises:
        start = f"0 {{vdd}} {LSB_RAISE:g}n {{vdd}} {LSB_RAISE + EDGE:g}n 0" if raised else "0 0"
        points = f"{start} {at:g}n 0 {at + EDGE:g}n {{vdd}}"
    else:
        points = f"0 {{vdd}} {at:g}n {{vdd}} {at + EDGE:g}n 0"
    return f"v{line}{side} {line}{side} 0 pwl({points})"


def deck(header, netlist):
    """The deck: a mid-scale sample, then each line stepped in turn with the settled steps of both top plates read."""
    steps = order()
    cards = [
        f"linearity of {CELL}: weight of each bit line after a mid-scale sample",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvinp vinp 0 {vdd/2}",
        "vvinn vinn 0 {vdd/2}",
        f"vsample sample 0 pwl(0 0 {HOLD_END + EDGE + GAP:g}n 0 {HOLD_END + 2 * EDGE + GAP:g}n {{vdd}} {SAMPLE_END:g}n {{vdd}} {SAMPLE_END + EDGE:g}n 0)",
        f"vsampleb sampleb 0 pwl(0 {{vdd}} {HOLD_END:g}n {{vdd}} {HOLD_END + EDGE:g}n 0 {SAMPLE_END + EDGE + GAP:g}n 0 {SAMPLE_END + 2 * EDGE + GAP:g}n {{vdd}})",
        f"vreset reset 0 pwl(0 {{vdd}} {RESET_END:g}n {{vdd}} {RESET_END + EDGE:g}n 0)",
        "",
        "* bit lines",
    ]
    cards += [source(line, side, index) for index, (line, side) in enumerate(steps)]
    bit_lines = " ".join(f"{line}{side}" for side in sar.SIDES for line in sar.LINES)
    cards += [
        "",
        f"xdac {PORTS_BEFORE_LINES} {bit_lines} vdd vss {CELL}",
        "",
        # the resistor mesh of the extracted supplies makes the default sparse solver three to six times slower
        # than KLU for the same result; a 2 ns ceiling on the step kept the settled steps within 2e-4 of a 0.1 ns one in a scratch run
        ".option klu",
        ".control",
        "set num_threads=1",
        f"tran 1n {step_time(len(steps)):g}n 0 2n",
    ]
    for index, (line, side) in enumerate(steps):
        name = f"{line}{side}"
        for label, at in (("0", step_time(index) - READ_AHEAD), ("1", step_time(index + 1) - READ_AHEAD)):
            cards.append(f"meas tran {name}_top{label} find v(top{side}) at={at:g}n")
            cards.append(f"meas tran {name}_other{label} find v(top{OTHER[side]}) at={at:g}n")
            cards.append(f"meas tran {name}_plate{label} find v(xdac.{name}_plate) at={at:g}n")
        cards.append(f"let w_{name} = abs(({name}_top1 - {name}_top0) / ({name}_plate1 - {name}_plate0))")
        # kept signed against the plate step, so a coupling that moves the other top plate the same way as the own one is positive
        cards.append(f"let cross_{name} = ({name}_other1 - {name}_other0) / ({name}_plate1 - {name}_plate0)")
        cards.append(f"print w_{name}")
        cards.append(f"print cross_{name}")
    cards += [".endc", ".end", ""]
    return "\n".join(cards)


PRINTED = re.compile(r"^\s*(w|cross)_(\w+)\s*=\s*(.*?)\s*$")
KINDS = {"w": "weights", "cross": "cross responses"}


def parse(log):
    """The 34 weights and 34 cross responses that the deck printed, as a mapping side -> line -> weight with
    sar.CROSS -> side -> line -> cross response beside the sides."""
    names = {f"{line}{side}": (line, side) for side in sar.SIDES for line in sar.LINES}
    values = {kind: {} for kind in KINDS}
    for text in log.splitlines():
        match = PRINTED.match(text)
        if not match:
            continue
        kind, name, number = match.groups()
        label = f"{kind}_{name}"
        if name not in names:
            raise LinearityError(f"the log prints an unknown figure {label}")
        if name in values[kind]:
            raise LinearityError(f"the log prints {label} twice")
        try:
            value = float(number)
        except ValueError:
            raise LinearityError(f"{label} is not a number: {number!r}") from None
        if kind == "w" and not (math.isfinite(value) and value > 0):
            raise LinearityError(f"{label} must be finite and positive, got {number!r}")
        if not math.isfinite(value):
            raise LinearityError(f"{label} must be finite, got {number!r}")
        values[kind][name] = value
    for kind, title in KINDS.items():
        missing = [name for name in names if name not in values[kind]]
        if missing:
            raise LinearityError(f"the log lacks {len(missing)} of {len(names)} {title}: {', '.join(missing)}")
    weights = {side: {} for side in sar.SIDES}
    weights[sar.CROSS] = {side: {} for side in sar.SIDES}
    for name, (line, side) in names.items():
        weights[side][line] = values["w"][name]
        weights[sar.CROSS][side][line] = values["cross"][name]
    return weights


def read_weights(path):
    """The weights file that the command writes, checked to hold every weight and cross response."""
    path = Path(path)
    try:
        weights = json.loads(path.read_text())
    except OSError as error:
        raise LinearityError(f"the weights file {path} can't be read: {error}") from None
    except json.JSONDecodeError as error:
        raise LinearityError(f"the weights file {path} is not JSON: {error}") from None
    try:
        sar.vectors(weights)
    except sar.SarError as error:
        raise LinearityError(f"the weights file {path}: {error}") from None
    return weights


def d3_ratio(weights):
    """D3 against half of one whole MSB-side unit (a quarter of D5), mean of both sides, from the own weights."""
    ratios = [4 * (lines["d3a"] + lines["d3b"]) / (lines["d5a"] + lines["d5b"])
              for lines in (weights[side] for side in sar.SIDES)]
    return sum(ratios) / len(ratios)


def cross_share(weights):
    """The larger over the two sides of the LSB-side lines' summed cross response over their summed own weight,
    with that side.

    The sum keeps the figure clear of the microvolt noise of the smallest lines' readings."""
    try:
        own, other = sar.responses(weights)
    except sar.SarError as error:
        raise LinearityError(str(error)) from None
    lsb_side = np.array([part.array == "lsb" for part in dac_sizing.elements()])
    shares = {side: float(theirs[lsb_side].sum() / mine[lsb_side].sum())
              for side, mine, theirs in zip(sar.SIDES, own, other)}
    side = max(sar.SIDES, key=lambda name: abs(shares[name]))
    return shares[side], side


def figures(weights, vdd):
    """The printed figures as (name, value) pairs, and the SAR transfer they come from."""
    try:
        found = sar.transfer(weights, vdd)
    except sar.SarError as error:
        raise LinearityError(str(error)) from None
    pairs = [
        ("dnl_lsb", found.worst_dnl),
        ("inl_lsb", found.worst_inl),
        ("weight_sum", found.weight_sum),
        ("weight_sum_p", found.weight_sums["p"]),
        ("weight_sum_n", found.weight_sums["n"]),
        ("lsb_mv", 1000 * found.lsb),
        ("d0_weight", (weights["p"]["d0"] + weights["n"]["d0"]) / 2),
        ("d3_ratio", d3_ratio(weights)),
        ("lsb_cross_pct", 100 * cross_share(weights)[0]),
    ]
    return pairs, found


def simulate(folder, header, netlist):
    """Writes the deck in folder, runs ngspice once and returns the weights it printed."""
    folder = Path(folder)
    for label, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise LinearityError(f"the {label} {path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck(header, netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise LinearityError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        raise LinearityError(f"ngspice exited with {result.returncode}, see {folder / LOG}")
    return parse(result.stdout)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise LinearityError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        text = setting("SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            vdd = math.nan
        if not math.isfinite(vdd) or vdd <= 0:
            raise LinearityError(f"SIGNOFF_VDD is not a positive number: {text!r}")
        weights = simulate(folder, header, netlist)
        pairs, found = figures(weights, vdd)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    (folder / WEIGHTS).write_text(json.dumps(weights, indent=2) + "\n")
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    print(f"linearity: worst DNL at code {found.worst_dnl_code}, worst INL at code {found.worst_inl_code}, "
          f"larger LSB-side cross share on side {cross_share(weights)[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
