# Long corner: thin gates at twice the least length, thick gates 0.2 um past their least stated lengths and the XP
# rest switch 0.2 um past its start length.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.74, l: 0.26, fingers: 1}
  input_p: {w: 2.48, l: 0.26, fingers: 2}
  pull_n: {w: 5.0, l: 0.26, fingers: 4}
  pre_p: {w: 0.5, l: 0.26, fingers: 1}
  cas_n: {w: 12.0, l: 0.80, fingers: 5}
  floor_p: {w: 4.0, l: 0.70, fingers: 2}
  kick: {w: 5.5, l: 5.5, fingers: 1}
  rest_p: {w: 1.0, l: 0.70, fingers: 1}
  latch_p: {w: 0.5, l: 0.70, fingers: 1}
  out_p: {w: 5.0, l: 0.70, fingers: 5}
  out_cas_p: {w: 6.0, l: 0.70, fingers: 3}
  out_cas_n: {w: 8.0, l: 0.80, fingers: 4}
  out_n: {w: 3.0, l: 0.26, fingers: 3}
  out_pre_p: {w: 0.5, l: 0.26, fingers: 1}
  out_rest_p: {w: 0.3, l: 1.2, fingers: 1}
