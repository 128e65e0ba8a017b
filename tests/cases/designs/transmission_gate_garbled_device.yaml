cell: transmission_gate_garbled_device
kit: sky130A
generator: transmission_gate
n: {w: 0.6, l: 0.18, fingers: 1}
p: wide
