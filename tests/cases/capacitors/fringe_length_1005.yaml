cell: fringe_length_1005
kit: sky130A
generator: fringe
layers: [m1, m2, m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 2
finger_length: 1.005
spine_width: 0.44
width: 2.84
height: 2.785
top_exit: right
bottom_exit: right
