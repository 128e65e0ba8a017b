cell: diffpair_untappable
kit: sky130A
generator: diffpair
device: nfet
w: 1.0
l: 10.0
pattern: ABBABAAB
dummies: 0
