cell: unknown_generator
kit: sky130A
generator: opamp
device: nfet
w: 1.0
l: 0.3
pattern: ABBA
dummies: 1
