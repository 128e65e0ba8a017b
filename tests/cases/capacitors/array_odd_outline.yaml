cell: array_odd_outline
kit: sky130A
generator: capacitor_array

cells: {unit: fringe_spine_1135, half_unit: fringe_spine_1135, bridge: fringe_spine_1135}

groups:
  a: {cell: unit, count: 4, top: top}
  b: {cell: unit, count: 4, top: lsb}
  c: {cell: unit, count: 1, top: top}

pattern:
  - a b a
  - b c b
  - a b a
