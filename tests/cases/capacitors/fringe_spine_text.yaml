cell: fringe_spine_text
kit: sky130A
generator: fringe
layers: [m1, m2, m3]
finger_width: 0.3
finger_spacing: 0.3
fingers: 2
finger_length: 1.85
spine_width: "1.135"
width: 2.84
height: 4.325
top_exit: left
bottom_exit: none
