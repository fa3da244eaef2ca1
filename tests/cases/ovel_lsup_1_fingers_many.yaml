# Most fingers: pull_n, cas_n, out_p and out_cas_p at the greatest counts drawn clean, each finger at its least
# width, and rest_p at three fingers of its least width, so that a switch of several fingers is drawn. The other
# devices stay at the start.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.74, l: 0.13, fingers: 1}
  input_p: {w: 2.48, l: 0.13, fingers: 2}
  pull_n: {w: 8.72, l: 0.13, fingers: 8}
  pre_p: {w: 0.5, l: 0.13, fingers: 1}
  cas_n: {w: 2.4, l: 0.60, fingers: 8}
  floor_p: {w: 1.54, l: 0.50, fingers: 2}
  kick: {w: 5.5, l: 5.5, fingers: 1}
  rest_p: {w: 0.9, l: 0.50, fingers: 3}
  latch_p: {w: 0.3, l: 0.50, fingers: 1}
  out_p: {w: 3.92, l: 0.50, fingers: 8}
  out_cas_p: {w: 5.39, l: 0.50, fingers: 7}
  out_cas_n: {w: 8.0, l: 0.60, fingers: 4}
  out_n: {w: 3.0, l: 0.13, fingers: 3}
  out_pre_p: {w: 0.3, l: 0.13, fingers: 1}
  out_rest_p: {w: 0.3, l: 1.0, fingers: 1}
