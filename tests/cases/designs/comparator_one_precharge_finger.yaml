cell: comparator_one_precharge_finger
kit: sky130A
generator: strongarm

# lsb used by the comparator bench until the extracted dac exists
alpha_min: 0.85
alpha_min_reason: >-
  Top-plate parasitics (comparator input pair, sampling switch, reset switch
  and wiring) take part of the sampled charge, so an extracted bit weight is
  below its ideal value. About 15 fF of such capacitance against about 100 fF
  of array gives 0.87, so the bench applies 0.5 LSB of 0.85 times 2*VDD/1024,
  a little less than the real half LSB. A test holds this bound against the
  extracted D0 weight once the DAC is drawn.

devices:
  input_pair: {w: 1.0, l: 0.5, pattern: ABBA, dummies: 1}
  tail: {w: 0.42, l: 0.15, fingers: 4}
  latch_n: {w: 1.0, l: 0.15, fingers: 1}
  latch_p: {w: 0.42, l: 0.15, fingers: 1}
  reset: {w: 0.42, l: 0.15, fingers: 1}
  tail_reset: {w: 0.42, l: 0.15, fingers: 1}
  tail_limit: {w: 0.42, l: 0.5, fingers: 2}
  buffer_n: {w: 0.42, l: 0.15, fingers: 1}
  buffer_p: {w: 0.42, l: 0.15, fingers: 1}
  nor_n: {w: 0.42, l: 0.15, fingers: 1}
  nor_p: {w: 0.42, l: 0.15, fingers: 1}
  clock_n: {w: 0.42, l: 0.15, fingers: 2}
  clock_p: {w: 0.42, l: 0.15, fingers: 2}
