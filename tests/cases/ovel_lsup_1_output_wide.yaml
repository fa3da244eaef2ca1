# Widest output pull-down: out_cas_n at eight fingers and out_n at five, each at the greatest width a finger that
# the generator draws. More out_n fingers push cas_n to where its ThickGateOx ends under the PMOS rows' and is
# refused. The other devices stay at the start.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.74, l: 0.13, fingers: 1}
  input_p: {w: 2.48, l: 0.13, fingers: 2}
  pull_n: {w: 5.0, l: 0.13, fingers: 4}
  pre_p: {w: 0.5, l: 0.13, fingers: 1}
  cas_n: {w: 12.0, l: 0.60, fingers: 5}
  floor_p: {w: 4.0, l: 0.50, fingers: 2}
  kick: {w: 5.5, l: 5.5, fingers: 1}
  rest_p: {w: 1.0, l: 0.50, fingers: 1}
  latch_p: {w: 0.5, l: 0.50, fingers: 1}
  out_p: {w: 5.0, l: 0.50, fingers: 5}
  out_cas_p: {w: 6.0, l: 0.50, fingers: 3}
  out_cas_n: {w: 18.64, l: 0.60, fingers: 8}
  out_n: {w: 6.0, l: 0.13, fingers: 5}
  out_pre_p: {w: 0.5, l: 0.13, fingers: 1}
  out_rest_p: {w: 0.3, l: 1.0, fingers: 1}
