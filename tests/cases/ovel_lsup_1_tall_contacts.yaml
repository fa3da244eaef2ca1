# Tall corner: each finger at the greatest height that the generator draws.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.94, l: 0.13, fingers: 1}
  input_p: {w: 2.48, l: 0.13, fingers: 2}
  pull_n: {w: 5.56, l: 0.13, fingers: 4}
  pre_p: {w: 0.5, l: 0.13, fingers: 1}
  cas_n: {w: 12.0, l: 0.60, fingers: 5}
  floor_p: {w: 4.28, l: 0.50, fingers: 2}
  kick: {w: 5.5, l: 5.5, fingers: 1}
  rest_p: {w: 1.035, l: 0.50, fingers: 1}
  latch_p: {w: 0.5, l: 0.50, fingers: 1}
  out_p: {w: 6.475, l: 0.50, fingers: 5}
  out_cas_p: {w: 6.135, l: 0.50, fingers: 3}
  out_cas_n: {w: 9.34, l: 0.60, fingers: 4}
  out_n: {w: 3.615, l: 0.13, fingers: 3}
  out_pre_p: {w: 0.5, l: 0.13, fingers: 1}
  out_rest_p: {w: 0.36, l: 1.0, fingers: 1}
