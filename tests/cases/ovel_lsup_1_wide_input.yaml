# An input NMOS too wide for pin A between the inverter's transistors.
cell: ovel_lsup_1
load_ff: 10
devices:
  input_n: {w: 1.0, l: 0.13, fingers: 1}
  input_p: {w: 1.2, l: 0.13, fingers: 1}
  pull_n: {w: 3.6, l: 0.60, fingers: 2}
  latch_p: {w: 0.30, l: 0.50, fingers: 1}
  out_n: {w: 1.0, l: 0.60, fingers: 1}
  out_p: {w: 2.0, l: 0.50, fingers: 2}
