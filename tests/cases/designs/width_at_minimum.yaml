cell: width_at_minimum
kit: sky130A
generator: diffpair
device: nfet
w: 0.42
l: 0.3
pattern: ABBA
dummies: 4
