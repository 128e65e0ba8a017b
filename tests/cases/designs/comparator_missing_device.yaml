cell: comparator_missing_device
kit: sky130A
generator: strongarm
alpha_min: 0.85
alpha_min_reason: a test case without the reset devices
devices:
  input_pair: {w: 1.0, l: 0.3, pattern: ABBA, dummies: 1}
  tail: {w: 1.0, l: 0.15, fingers: 4}
  tail_reset: {w: 1.0, l: 0.15, fingers: 2}
  tail_limit: {w: 1.0, l: 0.5, fingers: 2}
  latch_n: {w: 1.0, l: 0.15, fingers: 2}
  latch_p: {w: 1.0, l: 0.15, fingers: 2}
  buffer_n: {w: 0.5, l: 0.15, fingers: 1}
  buffer_p: {w: 1.0, l: 0.15, fingers: 1}
  nor_n: {w: 0.5, l: 0.15, fingers: 1}
  nor_p: {w: 1.0, l: 0.15, fingers: 1}
  clock_n: {w: 1.0, l: 0.15, fingers: 1}
  clock_p: {w: 1.0, l: 0.15, fingers: 2}
