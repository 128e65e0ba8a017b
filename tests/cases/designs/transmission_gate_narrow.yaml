cell: transmission_gate_narrow
kit: sky130A
generator: transmission_gate
n: {w: 0.41, l: 0.18, fingers: 1}
p: {w: 0.42, l: 0.35, fingers: 2}
