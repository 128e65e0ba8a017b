cell: duplicate_key
kit: sky130A
generator: diffpair
device: nfet
w: 1.0
l: 0.3
w: 2.0
pattern: ABBA
dummies: 1
