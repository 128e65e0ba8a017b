cell: width_below_minimum
kit: sky130A
generator: diffpair
device: nfet
w: 0.41
l: 0.3
pattern: ABBA
dummies: 1
