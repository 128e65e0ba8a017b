# drc and lvs of fringe capacitors whose spine, finger length or outline is an odd number of grid steps, and of an array of them
# Sign-off builds nothing, so each case is written first with `python -m dufpal.build tests/cases/capacitors/CELL.yaml --out build`
# and `make build/gds/CELL.gds`, and the run is `signoff run tests/cases/capacitors/fringe_grid.toml --only drc,lvs`.
kind = "cells"
kit = "sky130"

[library]
cells = ["fringe_spine_1135", "fringe_spine_1935", "fringe_spine_3805", "fringe_spine_705", "fringe_length_2010", "fringe_length_1005", "fringe_length_4020", "array_odd_outline"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
row = false
