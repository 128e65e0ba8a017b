cell: unknown_key
kit: sky130A
generator: diffpair
device: nfet
w: 1.0
l: 0.3
pattern: ABBA
dummies: 1
fingers: 4
