cell: transmission_gate_minimum
kit: sky130A
generator: transmission_gate
n: {w: 0.42, l: 0.15, fingers: 1}
p: {w: 0.42, l: 0.15, fingers: 1}
