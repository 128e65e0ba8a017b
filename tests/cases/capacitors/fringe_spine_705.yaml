cell: fringe_spine_705
kit: sky130A
generator: fringe
layers: [m1, m2]
finger_width: 0.14
finger_spacing: 0.14
fingers: 4
finger_length: 2.0
spine_width: 0.705
width: 2.84
height: 3.885
top_exit: left
bottom_exit: none
