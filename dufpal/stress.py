"""Device stress of the bootstrapped sampling switch from the tracking bench's wrdata files, as the deck's post script.

The stress of a device is the largest of |Vg - Vs|, |Vg - Vd| and |Vd - Vs| over every point of every
stress_*.txt file in DIR (or $SIGNOFF_DIR), and stress_ratio is that of the worst device over $SIGNOFF_VDD.
The phase of a point is read from the clocks with a threshold at VDD/2: tracking while sample is high, hold
while sampleb is high, and non-overlap while both are low. Opening takes precedence over these. It runs from
the first point below 0.9 VDD of a falling sample until 2 ns after sampleb has risen above VDD/2. Closing is
the same with the two clocks swapped.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dufpal import spice

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GROUNDS = ("0", "vss", "gnd")
CLOCKS = ("sample", "sampleb")
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))
PATTERN = "stress_*.txt"
VECTOR = re.compile(r"v\(([^(),]+)\)")

# edge windows, as a share of VDD and in seconds
EDGE_START = 0.9
EDGE_AFTER = 2e-9


class StressError(Exception):
    """A figure that can't be given: a bad netlist, folder, wrdata file or setting."""


class Parser(argparse.ArgumentParser):
    """Reports a bad command line as a stress failure, not with argparse's own exit."""

    def error(self, message):
        raise StressError(message)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str

    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass
class Peak:
    volts: float = -math.inf
    pair: str = ""
    time: float = 0.0
    file: str = ""
    phase: str = ""


def read_devices(path, prefixes):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"netlist {path} can't be read ({error})") from None

    devices = []
    matched = set()
    for line in spice.statements(text):
        fields = line.split()
        name = fields[0]
        hits = [prefix for prefix in prefixes if name.lower().startswith(prefix.lower())]
        if not hits:
            continue
        matched.update(hits)
        if len(fields) < 6:
            raise StressError(f"device {name} has {len(fields)} fields, fewer than instance, drain, gate, source, body and model")
        if fields[5].lower() not in MODELS:
            raise StressError(f"device {name} has model {fields[5]}, not an nfet_01v8 or pfet_01v8 of sky130_fd_pr")
        devices.append(Device(name, *(net.lower() for net in fields[1:4])))

    for prefix in prefixes:
        if prefix not in matched:
            raise StressError(f"prefix {prefix} matches no device in {path}")
    return devices


def read_waves(path, needed):
    """Time and the voltage of each needed net from one wrdata file."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path.name} can't be read ({error})") from None

    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = [name.lower() for name in fields]
            if header[0] != "time":
                raise StressError(f"{path.name} has no time column first in its header")
            continue
        if len(fields) != len(header):
            raise StressError(f"{path.name} line {number} has {len(fields)} fields, its header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StressError(f"{path.name} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StressError(f"{path.name} line {number} holds a value that is not finite")
        rows.append(values)
    if header is None:
        raise StressError(f"{path.name} is empty")
    if len(rows) < 2:
        raise StressError(f"{path.name} holds fewer than two rows")
    table = np.array(rows)

    columns = {}
    for index, name in enumerate(header):
        match = VECTOR.fullmatch(name)
        if match:
            columns.setdefault(match.group(1).split(".")[-1], []).append(index)

    waves = {}
    for net in needed:
        if net in GROUNDS:
            waves[net] = np.zeros(len(table))
        elif net not in columns:
            raise StressError(f"{path.name} has no column for net {net}")
        elif len(columns[net]) > 1:
            names = ", ".join(header[index] for index in columns[net])
            raise StressError(f"{path.name} has more than one column for net {net} ({names})")
        else:
            waves[net] = table[:, columns[net][0]]
    return table[:, 0], waves


def edges(time, falling, rising, vdd):
    """First and last index of each edge window of one falling clock, the other rising after it."""
    high = falling > vdd / 2
    for crossing in np.flatnonzero(high[:-1] & ~high[1:]) + 1:
        start = crossing
        while start > 0 and high[start - 1] and falling[start - 1] < EDGE_START * vdd:
            start -= 1
        risen = np.flatnonzero(rising[crossing:] > vdd / 2)
        end = time[crossing + risen[0]] + EDGE_AFTER if risen.size else time[-1]
        yield start, np.searchsorted(time, end, side="right")


def phases(time, sample, sampleb, vdd):
    labels = np.where(sample > vdd / 2, "tracking", np.where(sampleb > vdd / 2, "hold", "non-overlap")).astype(object)
    for falling, rising, name in ((sample, sampleb, "opening"), (sampleb, sample, "closing")):
        for start, stop in edges(time, falling, rising, vdd):
            labels[start:stop] = name
    return labels


def measure(devices, files, vdd):
    """The peak of each device over every file, in netlist order."""
    needed = {net for device in devices for net in device.nets()} | set(CLOCKS)
    peaks = [Peak() for _ in devices]
    for path in files:
        time, waves = read_waves(path, sorted(needed))
        labels = phases(time, waves["sample"], waves["sampleb"], vdd)
        for device, peak in zip(devices, peaks):
            terminals = {"drain": waves[device.drain], "gate": waves[device.gate], "source": waves[device.source]}
            stresses = np.abs(np.stack([terminals[first] - terminals[second] for first, second in PAIRS]))
            index = int(np.argmax(stresses.max(axis=0)))
            pair = int(np.argmax(stresses[:, index]))
            volts = float(stresses[pair, index])
            # strict so that the earlier file keeps a tie
            if volts > peak.volts:
                peak.volts = volts
                peak.pair = "-".join(PAIRS[pair])
                peak.time = float(time[index])
                peak.file = path.name
                peak.phase = labels[index]
    return peaks


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise StressError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise StressError(f"SIGNOFF_VDD is not a positive number: {text!r}")
    return vdd


def nanoseconds(time):
    return f"{time * 1e9:.6g}"


def main(argv=None):
    parser = Parser(prog="python -m dufpal.stress")
    parser.add_argument("netlist")
    parser.add_argument("--prefix", action="append", required=True)
    parser.add_argument("--dir")

    try:
        arguments = parser.parse_args(argv)
        vdd = supply()
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise StressError("no folder given by --dir or SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise StressError(f"folder {folder} does not exist")
        files = sorted(folder.glob(PATTERN))
        if not files:
            raise StressError(f"folder {folder} holds no {PATTERN} file")
        devices = read_devices(arguments.netlist, arguments.prefix)
        peaks = measure(devices, files, vdd)
    except StressError as error:
        print(f"stress failed: {error}")
        return 1

    # sorted is stable, so devices of equal stress keep netlist order
    ranked = sorted(zip(devices, peaks), key=lambda entry: -entry[1].volts)
    device, peak = ranked[0]
    print(f"stress_ratio = {peak.volts / vdd:.6f}")
    print(f"stress_worst_volts = {peak.volts:.6g}")
    print(f"stress worst device {device.name} ({peak.pair}) at {nanoseconds(peak.time)} ns in {peak.file}, {peak.phase}")
    for device, peak in ranked:
        print(f"stress {device.name} {peak.volts / vdd:.4f} at {nanoseconds(peak.time)} ns ({peak.phase})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
