# Fewest fingers: pull_n, cas_n, out_p, out_cas_p and rest_p at the least counts drawn clean, each finger at its
# greatest width. The one XP column of a single out_p and out_cas_p finger each reaches the rest switch on its track.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.74, l: 0.13, fingers: 1}
  input_p: {w: 2.48, l: 0.13, fingers: 2}
  pull_n: {w: 2.78, l: 0.13, fingers: 2}
  pre_p: {w: 0.5, l: 0.13, fingers: 1}
  cas_n: {w: 2.4, l: 0.60, fingers: 1}
  floor_p: {w: 4.28, l: 0.50, fingers: 2}
  kick: {w: 5.5, l: 5.5, fingers: 1}
  rest_p: {w: 1.035, l: 0.50, fingers: 1}
  latch_p: {w: 0.5, l: 0.50, fingers: 1}
  out_p: {w: 1.29, l: 0.50, fingers: 1}
  out_cas_p: {w: 2.04, l: 0.50, fingers: 1}
  out_cas_n: {w: 8.0, l: 0.60, fingers: 4}
  out_n: {w: 3.0, l: 0.13, fingers: 3}
  out_pre_p: {w: 0.5, l: 0.13, fingers: 1}
  out_rest_p: {w: 0.36, l: 1.0, fingers: 1}
