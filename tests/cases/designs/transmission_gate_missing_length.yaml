cell: transmission_gate_missing_length
kit: sky130A
generator: transmission_gate
n: {w: 0.6, l: 0.18, fingers: 1}
p: {w: 0.42, fingers: 2}
