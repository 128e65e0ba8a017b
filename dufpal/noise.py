"""Input-referred noise of the StrongARM comparator from the gm of its input pair over the integration window, as a sign-off command bench."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

from dufpal import design, registry, spice
from dufpal.comparator_hand import BENCH_LEVELS

CELL = "strongarm"
SIDES = ("inp", "inn")
LATCH = ("op", "on")
DESCRIPTION = Path(__file__).resolve().parent.parent / "designs" / f"{CELL}.yaml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
NESTING = 20

# gamma is taken above the long-channel 2/3 to cover the excess noise of short devices
GAMMA = 1.0

# the window opens as clkb falls through VDD/2 and closes as the common mode of op and on falls
# through 0.75 VDD, where the latch pfets conduct and regeneration carries the decision
CLOCK_LEVEL = 0.5
LATCH_LEVEL = 0.75

# one instance at each end of the common-mode range of the comparator bench
LEVELS = dict(zip(("low", "high"), BENCH_LEVELS))

# clock of the gm run, in ns
EDGE = 0.15
FIRST_EDGE = 5.0
EVALUATE = 20.0
CYCLE = 75.0
STEP = 0.005
STOP = 30.0

# decisions of the transient noise run, in ns
NOISE_EVALUATE = 4.85
NOISE_CYCLE = 10.0
NOISE_READ = 4.5

DECK = "noise.sp"
LOG = "noise.log"
DATA = "noise.txt"

# lines of an ngspice log that void the run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|"
    r"unable to open|too (few|many) parameters for subcircuit|undefined parameter",
    re.I | re.M,
)


class NoiseError(Exception):
    """A run or an input that gives no figure, with the reason."""


# netlist

@dataclass(frozen=True)
class Device:
    """One MOS instance of the kit, with the instance names from the cell down to it."""

    path: tuple
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def gm(self, instance):
        """The ngspice vector of its gm, inside the named instance of the cell."""
        return f"@m.{instance}.{'.'.join(self.path)}.m{self.model}[gm]"


def cards(text):
    """The cards of a netlist as lower-case words, continuations joined, comments dropped, parameters kept whole."""
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line and not line.startswith("*"):
            if line.startswith("+"):
                raise NoiseError(f"line {number} continues a card that the netlist does not have")
            break
    return [re.sub(r"\s*=\s*", "=", card).lower().split() for card in spice.statements(text)]


def subcircuits(text):
    """Each subcircuit of a netlist as its ports and cards."""
    found = {}
    current = None
    for words in cards(text):
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise NoiseError(f"subcircuit {current} is not closed before the next .subckt")
            if len(words) < 2:
                raise NoiseError(".subckt without a name")
            current = words[1]
            if current in found:
                raise NoiseError(f"subcircuit {current} is defined twice")
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "cards": []}
        elif keyword == ".ends":
            if current is None:
                raise NoiseError(".ends without an open .subckt")
            current = None
        elif current is not None:
            found[current]["cards"].append(words)
    if current is not None:
        raise NoiseError(f"subcircuit {current} is not closed with .ends")
    return found


def flatten(definitions, name, nets, path=()):
    """The kit's MOS instances below a subcircuit, with nets named as in the cell (inner nets of a nested instance carry its path)."""
    if len(path) > NESTING:
        raise NoiseError(f"subcircuits nest deeper than {NESTING} levels at {'.'.join(path)}")
    devices = []
    for words in definitions[name]["cards"]:
        element = words[0]
        where = ".".join(path + (element,))
        if element.startswith("."):
            continue
        if element.startswith("m"):
            raise NoiseError(f"{where} is a MOS card; only instances of the kit's devices are read")
        if not element.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NoiseError(f"instance {where} has no pins or no model")
        *pins, model = plain
        mapped = [nets.get(pin, ".".join(path + (pin,))) for pin in pins]
        if model in definitions:
            ports = definitions[model]["ports"]
            if len(ports) != len(pins):
                raise NoiseError(f"instance {where} has {len(pins)} pins, subcircuit {model} {len(ports)} ports")
            devices += flatten(definitions, model, dict(zip(ports, mapped)), path + (element,))
        elif FET.fullmatch(model):
            if len(pins) != 4:
                raise NoiseError(f"instance {where} of {model} has {len(pins)} pins, not drain, gate, source and body")
            devices.append(Device(path + (element,), model, *mapped))
    return devices


def input_devices(text):
    """The MOS instances of the cell whose gate is inp or inn, by side; both sides must have the same nonzero count."""
    found = subcircuits(text)
    if CELL not in found:
        raise NoiseError(f"the netlist has no .subckt {CELL}")
    ports = found[CELL]["ports"]
    for port in SIDES:
        if port not in ports:
            raise NoiseError(f"subcircuit {CELL} has no port {port}")
    devices = flatten(found, CELL, {port: port for port in ports})
    top_nets = {net for device in devices if len(device.path) == 1 for net in (device.drain, device.gate, device.source)}
    for net in LATCH:
        if net not in top_nets:
            raise NoiseError(f"subcircuit {CELL} has no net {net} on any of its own devices, so the window can't be read")
    sides = {side: [device for device in devices if device.gate == side] for side in SIDES}
    sizes = {side: len(sides[side]) for side in SIDES}
    if not all(sizes.values()):
        raise NoiseError(f"no MOS instance has its gate on {', '.join(side for side in SIDES if not sizes[side])}")
    if sizes["inp"] != sizes["inn"]:
        raise NoiseError(f"{sizes['inp']} MOS instances have their gate on inp but {sizes['inn']} on inn")
    return sides


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"the netlist {path} can't be read ({error})") from None
    try:
        return input_devices(text)
    except NoiseError as error:
        raise NoiseError(f"{path}: {error}") from None


# the gm run

def instance(level):
    return f"x{level}"


def vectors(sides):
    """The vectors that the gm run writes, in order after the time."""
    names = ["v(clkb)"]
    for level in LEVELS:
        names += [f"v({instance(level)}.{net})" for net in LATCH]
        names += [device.gm(instance(level)) for side in SIDES for device in sides[side]]
    return names


def deck(header, netlist, sides):
    """Both common modes in one transient with zero differential input, their gm and latch outputs written to a file."""
    lines = [
        f"noise of {CELL}: gm of the input pair through the integration window at both ends of the common-mode range",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "vvdd vdd 0 {vdd}",
        f"vclk clkb 0 pulse({{vdd}} 0 {FIRST_EDGE:g}n {EDGE:g}n {EDGE:g}n {EVALUATE:g}n {CYCLE:g}n)",
    ]
    for level, offset in LEVELS.items():
        lines += [
            f"vcm_{level} cm_{level} 0 {{vdd/2{offset:+g}}}",
            f"{instance(level)} cm_{level} cm_{level} clkb q_{level} qb_{level} vdd 0 {CELL}",
        ]
    names = " ".join(vectors(sides))
    lines += [
        "",
        # the tolerance of the comparator bench, where the default flipped decisions of small inputs
        ".option reltol=1e-5",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {names}",
        f"tran {STEP:g}n {STOP:g}n",
        f"wrdata {DATA} {names}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_data(path, names):
    """Time and each named vector of the file that wrdata wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"the data file {path} can't be read ({error})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"the data file {path} is empty")
    header = [word.lower() for word in lines[0]]
    expected = ["time", *names]
    if header != expected:
        missing = [name for name in expected if name not in header]
        detail = f"lacks {', '.join(missing)}" if missing else "has its columns in another order"
        raise NoiseError(f"the data file {path} {detail}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(expected):
            raise NoiseError(f"{path.name} line {number} has {len(words)} fields, its header {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path.name} line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise NoiseError(f"{path.name} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path.name} holds a value that is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise NoiseError(f"{path.name} has times that do not rise")
    return {name: table[:, index] for index, name in enumerate(expected)}


# the window

@dataclass(frozen=True)
class Window:
    """The integration window of one common mode, G as the integral of one side's gm, and that of its square."""

    start: float
    end: float
    g: float
    g_squared: float

    def sigma(self, temp):
        """Input-referred rms noise in V, at a temperature in C."""
        return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * GAMMA / self.g)

    def predicted(self, sigma_source, hold):
        """Input-referred rms of held Gaussian samples of the given sigma and hold time on each gate, in V."""
        density = 2 * sigma_source ** 2 * hold
        return math.sqrt(density * self.g_squared) / self.g


def falling(time, values, level, after):
    """First time after the given one at which values fall through level, interpolated, or None."""
    above = values >= level
    for index in np.flatnonzero(above[:-1] & ~above[1:]):
        if time[index + 1] <= after:
            continue
        share = (values[index] - level) / (values[index] - values[index + 1])
        return float(time[index] + share * (time[index + 1] - time[index]))
    return None


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(heights, points))


def window(time, clock, positive, negative, gm, vdd):
    """The window of one instance from its traces: the clock, the latch outputs and the gm of one side."""
    start = falling(time, clock, CLOCK_LEVEL * vdd, time[0])
    if start is None:
        raise NoiseError("clkb never falls through VDD/2, so the window has no start")
    common = (positive + negative) / 2
    level = LATCH_LEVEL * vdd
    if np.interp(start, time, common) <= level:
        raise NoiseError(f"the latch outputs' common mode is already below {LATCH_LEVEL:g} VDD at the clock edge")
    end = falling(time, common, level, start)
    if end is None:
        raise NoiseError(f"the window never closes: the latch outputs' common mode stays above {LATCH_LEVEL:g} VDD")
    g = integral(time, gm, start, end)
    if not g > 0:
        raise NoiseError(f"the input pair's gm integrates to {g:g} over the window")
    return Window(start, end, g, integral(time, gm ** 2, start, end))


def side_gm(data, sides, name):
    """gm of one side of an instance, the two sides averaged, each the sum of its fingers."""
    totals = [sum(data[device.gm(name)] for device in sides[side]) for side in SIDES]
    return sum(totals) / len(totals)


def windows(data, sides, vdd):
    found = {}
    for level in LEVELS:
        name = instance(level)
        try:
            found[level] = window(
                data["time"], data["v(clkb)"], data[f"v({name}.op)"], data[f"v({name}.on)"], side_gm(data, sides, name), vdd,
            )
        except NoiseError as error:
            raise NoiseError(f"{level} common mode: {error}") from None
    return found


def lsb(vdd, alpha):
    return 2 * vdd / 1024 * alpha


def figures(found, vdd, temp, alpha):
    """The printed figures as (name, value) pairs: the larger noise of the common modes, then each window."""
    noises = {level: found[level].sigma(temp) for level in found}
    if not noises:
        raise NoiseError("no window to take the noise from")
    worst = max(noises.values())
    pairs = [("noise_lsb", worst / lsb(vdd, alpha)), ("noise_mv", 1e3 * worst)]
    for level, span in found.items():
        pairs += [(f"window_{level}_ns", 1e9 * (span.end - span.start)), (f"g_{level}_ff", 1e15 * span.g)]
    return pairs


# ngspice

def check_log(log):
    match = FAILURE.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise NoiseError(f"the ngspice log reports a failure: {line}")


def start_up(folder):
    """Writes an ngspice start-up file for the kit in folder and returns the environment that reads it.

    Sign-off gives its command benches a start-up file of its own, so only runs outside sign-off need this."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))


def ngspice(folder, deck_name, log_name, environment=None):
    """Runs ngspice in batch on a deck in folder, with one thread, and returns its log."""
    environment = dict(environment or os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise NoiseError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}, see {Path(folder) / log_name}")
    check_log(log)
    return log


def simulate(folder, header, netlist, vdd, environment=None):
    """Writes the gm deck in folder, runs it and returns the window of each common mode."""
    folder = Path(folder)
    for label, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise NoiseError(f"the {label} {path} is missing")
    sides = read_netlist(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    (folder / DECK).write_text(deck(header, netlist, sides))
    ngspice(folder, DECK, LOG, environment)
    return windows(read_data(folder / DATA, vectors(sides)), sides, vdd)


# transient noise, the second simulation

def noise_deck(header, netlist, offset, vin, sigma_source, hold, decisions, seed):
    """Decisions of one instance at a fixed differential input, with held Gaussian samples in series with each gate."""
    stop = FIRST_EDGE + decisions * NOISE_CYCLE
    return "\n".join([
        f"noise of {CELL}: {decisions} decisions with held Gaussian samples on both gates",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "vvdd vdd 0 {vdd}",
        f"vclk clkb 0 pulse({{vdd}} 0 {FIRST_EDGE:g}n {EDGE:g}n {EDGE:g}n {NOISE_EVALUATE:g}n {NOISE_CYCLE:g}n)",
        f"vsignal_p signal_p 0 {{vdd/2{offset:+g}{vin / 2:+g}}}",
        f"vsignal_n signal_n 0 {{vdd/2{offset:+g}{-vin / 2:+g}}}",
        f"vnoise_p inp signal_p trrandom(2 {hold:g} 0 {sigma_source:g} 0)",
        f"vnoise_n inn signal_n trrandom(2 {hold:g} 0 {sigma_source:g} 0)",
        f"xdut inp inn clkb q qb vdd 0 {CELL}",
        "",
        ".option reltol=1e-5",
        ".csparam supply={vdd}",
        ".control",
        "set num_threads=1",
        "save q qb",
        # setseed fixes the draws where set rndseed in the start-up file did not, and wins over an .option seed of the header
        f"setseed {seed}",
        f"tran {hold / 2:g} {stop:g}n",
        "let high = 0",
        "let low = 0",
        "let undecided = 0",
        "let k = 0",
        f"while k lt {decisions}",
        f"  let at = {FIRST_EDGE:g}n + k*{NOISE_CYCLE:g}n + {NOISE_READ:g}n",
        # a failed measure keeps the last value, so each is preset to one that counts as undecided
        "  let q_at = -1",
        "  let qb_at = -1",
        "  meas tran q_at find v(q) at=$&at",
        "  meas tran qb_at find v(qb) at=$&at",
        "  if ( q_at gt 0.9*supply ) and ( qb_at lt 0.1*supply )",
        "    let high = high + 1",
        "  else",
        "    if ( qb_at gt 0.9*supply ) and ( q_at lt 0.1*supply )",
        "      let low = low + 1",
        "    else",
        "      let undecided = undecided + 1",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "print high low undecided",
        ".endc",
        ".end",
        "",
    ])


COUNT = re.compile(r"^\s*(high|low|undecided)\s*=\s*(\S+)\s*$", re.M)


def counts(log):
    """The numbers of high, low and undecided decisions that a transient noise run printed."""
    found = {}
    for name, number in COUNT.findall(log):
        if name in found:
            raise NoiseError(f"the log prints {name} twice")
        try:
            value = float(number)
        except ValueError:
            raise NoiseError(f"{name} is not a number: {number!r}") from None
        if not (math.isfinite(value) and value >= 0 and value == int(value)):
            raise NoiseError(f"{name} is not a count: {number!r}")
        found[name] = int(value)
    missing = [name for name in ("high", "low", "undecided") if name not in found]
    if missing:
        raise NoiseError(f"the log lacks the count of {', '.join(missing)}")
    return found


def probit(high, total, vin):
    """Input-referred sigma from the share of high decisions at a differential input vin."""
    if not 0 < high < total:
        raise NoiseError(f"{high} of {total} decisions are high, so no sigma can be read from their share")
    return vin / NormalDist().inv_cdf(high / total)


def run_noise(folder, header, netlist, offset, vin, sigma_source, hold, decisions, seed):
    """One transient noise run with its own seed; returns the counts."""
    folder = Path(folder)
    for label, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise NoiseError(f"the {label} {path} is missing")
    environment = start_up(folder)
    name = f"noise_{seed}"
    (folder / f"{name}.sp").write_text(noise_deck(header, netlist, offset, vin, sigma_source, hold, decisions, seed))
    return counts(ngspice(folder, f"{name}.sp", f"{name}.log", environment))


# the command

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def number_setting(name, low=-math.inf):
    text = setting(name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= low:
        raise NoiseError(f"{name} is not a number above {low:g}: {text!r}")
    return value


def alpha_min(path=DESCRIPTION):
    try:
        return registry.load(path)["alpha_min"]
    except design.DesignError as error:
        raise NoiseError(str(error)) from None


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        vdd = number_setting("SIGNOFF_VDD", 0)
        temp = number_setting("SIGNOFF_TEMP", -KELVIN)
        alpha = alpha_min()
        found = simulate(folder, header, netlist, vdd)
        pairs = figures(found, vdd, temp, alpha)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
