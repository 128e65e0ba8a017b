cell: unequal_pattern
kit: sky130A
generator: diffpair
device: nfet
w: 1.0
l: 0.3
pattern: ABBAB
dummies: 1
