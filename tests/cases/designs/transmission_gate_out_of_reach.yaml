cell: transmission_gate_out_of_reach
kit: sky130A
generator: transmission_gate
n: {w: 1.0, l: 10.0, fingers: 2}
p: {w: 0.42, l: 0.35, fingers: 2}
