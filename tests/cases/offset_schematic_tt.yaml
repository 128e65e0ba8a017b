# figures of signoff sim signoff/sar_core.toml offset --schematic --samples 40 --corner tt,
# run on the schematic of the devices below with one instance per finger
alpha_min: 0.85
offset_sigma_mv: 5.768
shift_mean_lsb: -0.0085
shift_sigma_lsb: 0.02706

devices:
  input_pair: {w: 1.0, l: 0.5, pattern: ABBA, dummies: 1}
  tail: {w: 0.42, l: 0.15, fingers: 4}
  latch_n: {w: 1.0, l: 0.15, fingers: 1}
  latch_p: {w: 0.5, l: 0.15, fingers: 1}
  reset: {w: 0.42, l: 0.15, fingers: 1}
  buffer_n: {w: 0.42, l: 0.15, fingers: 1}
  buffer_p: {w: 0.42, l: 0.15, fingers: 1}
  nor_n: {w: 0.42, l: 0.15, fingers: 1}
  nor_p: {w: 0.42, l: 0.15, fingers: 1}
  clock_n: {w: 0.5, l: 0.15, fingers: 1}
  clock_p: {w: 1.0, l: 0.15, fingers: 1}
