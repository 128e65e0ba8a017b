cell: other_kit
kit: nokit
generator: diffpair
device: nfet
w: 1.0
l: 0.3
pattern: ABBA
dummies: 1
