cell: fringe_length_2010
kit: sky130A
generator: fringe
layers: [m1, m2, m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 2
finger_length: 2.01
spine_width: 0.44
width: 2.84
height: 3.79
top_exit: left
bottom_exit: none
