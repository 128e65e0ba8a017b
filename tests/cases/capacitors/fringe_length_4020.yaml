cell: fringe_length_4020
kit: sky130A
generator: fringe
layers: [m1, m2, m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 2
finger_length: 4.02
spine_width: 0.44
width: 2.84
height: 5.8
top_exit: left
bottom_exit: none
