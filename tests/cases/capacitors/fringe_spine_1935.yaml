cell: fringe_spine_1935
kit: sky130A
generator: fringe
layers: [m2, m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 3
finger_length: 1.0
spine_width: 1.935
width: 4.05
height: 4.4
top_exit: left
bottom_exit: right
