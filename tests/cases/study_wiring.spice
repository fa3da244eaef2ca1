* node wiring by hand: n1 1 + 0.5 = 1.5 fF, x 0.5 + 2 = 2.5 fF, ab 1 fF, vss 1 + 2 = 3 fF, vdd 1 fF
.subckt ovel_lsup_1 A X VDD VDDH VSS
Rw0 n1 n1__a_1 10
Cw0 n1 VSS 1f
Cw1 n1__a_1 X 0.5f
Cw2 X VSS__label2xt0 2f
Cw3 ab VDD 1e-15
.ends ovel_lsup_1
