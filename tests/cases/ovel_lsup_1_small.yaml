# Narrow corner of the sizing space: short output and pull-down fingers.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.5, l: 0.13, fingers: 1}
  input_p: {w: 0.8, l: 0.13, fingers: 1}
  pull_n: {w: 2.4, l: 0.60, fingers: 2}
  latch_p: {w: 0.30, l: 0.50, fingers: 1}
  out_n: {w: 0.6, l: 0.60, fingers: 1}
  out_p: {w: 1.2, l: 0.50, fingers: 2}
