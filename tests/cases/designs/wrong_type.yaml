cell: wrong_type
kit: sky130A
generator: diffpair
device: nfet
w: wide
l: 0.3
pattern: ABBA
dummies: 1
