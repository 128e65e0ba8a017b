cell: missing_key
kit: sky130A
generator: diffpair
device: nfet
w: 1.0
pattern: ABBA
dummies: 1
