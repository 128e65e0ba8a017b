cell: split_no_devices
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
    - b c b
    - a b a

switch: switch
