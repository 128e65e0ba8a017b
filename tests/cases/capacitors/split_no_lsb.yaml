cell: split_no_lsb
kit: sky130A
generator: split_dac

array:
  cells: {unit: unit, half_unit: half, bridge: bridge}
  groups:
    a: {cell: unit, count: 4, top: top}
    b: {cell: unit, count: 4, top: top}
    c: {cell: unit, count: 1, top: top}
  pattern:
    - a b a
    - b c b
    - a b a

switch: switch

devices:
  reset: {w: 0.42, l: 0.15, fingers: 1}
  driver_n: {w: 0.42, l: 0.15, fingers: 1}
  driver_p: {w: 0.42, l: 0.15, fingers: 1}
