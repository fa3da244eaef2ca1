# Long thick-oxide gates, which widen both strips.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.74, l: 0.13, fingers: 1}
  input_p: {w: 1.12, l: 0.13, fingers: 1}
  pull_n: {w: 3.6, l: 0.80, fingers: 2}
  latch_p: {w: 0.30, l: 0.70, fingers: 1}
  out_n: {w: 1.0, l: 0.80, fingers: 1}
  out_p: {w: 2.0, l: 0.70, fingers: 2}
