# Narrow corner: most devices well below the hand-sized widths, finger counts kept.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.5, l: 0.13, fingers: 1}
  input_p: {w: 1.6, l: 0.13, fingers: 2}
  pull_n: {w: 3.2, l: 0.13, fingers: 4}
  pre_p: {w: 0.36, l: 0.13, fingers: 1}
  cas_n: {w: 8.0, l: 0.60, fingers: 5}
  floor_p: {w: 2.4, l: 0.50, fingers: 2}
  kick: {w: 4.5, l: 4.5, fingers: 1}
  rest_p: {w: 0.5, l: 0.50, fingers: 1}
  latch_p: {w: 0.3, l: 0.50, fingers: 1}
  out_p: {w: 3.0, l: 0.50, fingers: 5}
  out_cas_p: {w: 3.6, l: 0.50, fingers: 3}
  out_cas_n: {w: 5.6, l: 0.60, fingers: 4}
  out_n: {w: 1.8, l: 0.13, fingers: 3}
  out_pre_p: {w: 0.36, l: 0.13, fingers: 1}
  out_rest_p: {w: 0.3, l: 1.0, fingers: 1}
