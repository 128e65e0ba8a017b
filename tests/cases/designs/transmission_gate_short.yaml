cell: transmission_gate_short
kit: sky130A
generator: transmission_gate
n: {w: 0.6, l: 0.18, fingers: 1}
p: {w: 0.42, l: 0.14, fingers: 2}
