cell: fringe_spine_3805
kit: sky130A
generator: fringe
layers: [m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 2
finger_length: 0.5
spine_width: 3.805
width: 3.0
height: 5.645
top_exit: right
bottom_exit: none
