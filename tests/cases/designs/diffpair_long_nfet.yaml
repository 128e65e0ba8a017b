cell: diffpair_long_nfet
kit: sky130A
generator: diffpair
device: nfet
w: 1.555
l: 1.49
pattern: ABBABAAB
dummies: 1
