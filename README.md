# Dufpal

Dufpal is a Python library that draws analog layout primitives for the SkyWater SKY130 process, and the analog core of a compact 10-bit, 1 MS/s SAR ADC built from them. The core (a split capacitive DAC and a StrongARM comparator) is meant for ECG and EEG front ends, where its area decides how many channels fit on a chip.

Every cell is described once, in YAML under designs/. The library turns each description into its SPICE subcircuit, a Magic script that draws the layout, and from that the GDS and LEF views. Nothing generated is committed.

## Requirements

The following must be installed on the machine:

- Python 3.11 (as `python3.11`)
- Magic, netgen and ngspice
- KLayout
- the sky130A kit under the folder that the environment variable PDK_ROOT names
- `signoff`, the sign-off command of the project

The project needs `signoff` but does not contain it. The Python packages (Jinja2, PyYAML, numpy, pytest and klayout, the Python module of KLayout) are installed by the Makefile into a virtual environment under build/venv.

## Building and testing

Two commands are used on a fresh machine:

```
make
make test
```

`make` builds every view of every cell, runs sign-off once and writes the datasheet pages from that run into build/datasheet.

`make test` is what CI runs. The CI script (.ci/run) checks that the tools above are present, makes the virtual environment and then calls `make test`. That target builds the views, runs pytest, runs `signoff run` once on each configuration, writes the datasheet pages from those runs and prints signoff/pending.

There are two sign-off configurations. signoff/primitives.toml (kind cells) holds a test instance of each primitive: the unit, half-unit and bridge capacitors, the split DAC's bridge, two capacitor arrays, the differential pair and the transmission-gate switch, each with a bench whose row stands in for a logic model. signoff/sar_core.toml (kind analog) holds the comparator, the split DAC and its bootstrapped sampling switch, with the comparator's decision-and-memory, offset and noise benches (the noise bench is the command dufpal/noise.py), the DAC's linearity, carry, hold, tracking and settling benches and the switch's sampling bench, and will hold the whole core once it is drawn. The tracking bench's post script (dufpal/stress.py) gives the device stress of both switches in place. `make test` also runs the project's own centroid check (`make centroid`) on every capacitor array, on the pair's test instance and on the comparator's input pair.

A configuration is signed off only when the last line printed by `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that every failure is listed in signoff/pending, which holds the figures and parts that are not met or not built yet.

## Folders

| Path | Contents |
|---|---|
| dufpal/ | the Python package (geometry and rules, Magic writer, primitives, blocks, checks of its own, analysis) |
| designs/ | YAML descriptions of every cell |
| templates/ | Jinja2 templates of the SPICE subcircuits and behavioural models |
| benches/ | ngspice decks and the scripts that sign-off runs as benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with inputs written for them in tests/cases/, files taken from elsewhere in tests/fixtures/ and the planted faults in tests/faults/ |
| doc/ | reStructuredText reference manual |
| Makefile | every build step |
| build/ | everything generated (not committed) |
