cell: diffpair_pfet
kit: sky130A
generator: diffpair
device: pfet
w: 2.0
l: 0.5
pattern: BAAB
dummies: 2
