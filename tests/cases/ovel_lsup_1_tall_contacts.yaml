# Pull-down fingers of 1.72 um, whose contact columns reach close enough to the AB route to break M1.b before the
# route was placed above them (a candidate of the loop's second run).
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 0.63, l: 0.13, fingers: 1}
  input_p: {w: 0.96, l: 0.13, fingers: 1}
  pull_n: {w: 3.44, l: 0.60, fingers: 2}
  latch_p: {w: 0.30, l: 0.50, fingers: 1}
  out_n: {w: 1.24, l: 0.60, fingers: 1}
  out_p: {w: 0.88, l: 0.50, fingers: 2}
