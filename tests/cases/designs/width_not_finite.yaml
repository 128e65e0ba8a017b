cell: width_not_finite
kit: sky130A
generator: diffpair
device: nfet
w: .nan
l: 0.3
pattern: ABBA
dummies: 1
