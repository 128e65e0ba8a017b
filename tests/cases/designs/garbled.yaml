cell: garbled
kit: sky130A
generator: diffpair
device: nfet
w: [1.0, 2.0
l: 0.3
