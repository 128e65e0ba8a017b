cell: not_utf8
kit: sky130A
generator: diffpair
device: ÿþ
