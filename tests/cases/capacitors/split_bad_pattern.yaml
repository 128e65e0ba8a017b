cell: split_bad_pattern
kit: sky130A
generator: split_dac

array:
  cells: {unit: unit, half_unit: half, bridge: bridge}
  groups:
    a: {cell: unit, count: 4, top: top}
    b: {cell: unit, count: 4, top: lsb}
    c: {cell: bridge, count: 1, top: top, bottom: lsb}
  pattern:
    - a b a
    - b b b
    - a b a

switch: switch

devices:
  reset: {w: 0.42, l: 0.15, fingers: 1}
  driver_n: {w: 0.42, l: 0.15, fingers: 1}
  driver_p: {w: 0.42, l: 0.15, fingers: 1}
