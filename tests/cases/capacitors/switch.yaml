cell: switch
kit: sky130A
generator: bootstrapped_switch

# the sampling switch of the split dac as the split dac cases name it, sized by schematic probes at the five corners with a
# 166 fF load: the main switch is small for its channel charge and leakage, the input device
# long so that the gate rises no faster than the top plate follows a rail-to-rail step, and
# the boost capacitor keeps the gate-source voltage near 0.85 VDD at a VDD input
devices:
  main: {w: 0.42, l: 0.15, fingers: 1}
  input: {w: 0.42, l: 1.0, fingers: 1}
  base_clear: {w: 1.0, l: 0.15, fingers: 1}
  precharge: {w: 0.42, l: 0.15, fingers: 1}
  gate_up: {w: 0.42, l: 0.15, fingers: 1}
  pgate_up: {w: 0.42, l: 0.5, fingers: 1}
  pgate_down: {w: 0.42, l: 0.5, fingers: 1}
  gate_down: {w: 1.0, l: 0.15, fingers: 1}
  protect: {w: 1.0, l: 0.15, fingers: 1}
  pull_n: {w: 1.0, l: 0.15, fingers: 1}
  pull_p: {w: 4.0, l: 0.15, fingers: 1}
  kick_n: {w: 1.0, l: 0.15, fingers: 1}
  kick_p: {w: 2.0, l: 0.15, fingers: 1}
  kickb_n: {w: 1.0, l: 0.15, fingers: 1}
  kickb_p: {w: 4.0, l: 0.15, fingers: 1}
  capacitor: {w: 5.5, l: 5.5, fingers: 1}

# coupling capacitors of kick to pgate (about 10 fF) and of kickb to gate (about 14 fF)
kick_capacitor:
  layers: [m1, m2]
  finger_width: 0.14
  finger_spacing: 0.14
  fingers: 8
  finger_length: 1.96
  spine_width: 0.44
  width: 5.2
  height: 3.63
gate_capacitor:
  layers: [m1, m2]
  finger_width: 0.14
  finger_spacing: 0.14
  fingers: 11
  finger_length: 1.96
  spine_width: 0.44
  width: 6.8
  height: 3.63
