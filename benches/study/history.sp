* history: the fall of X after high phases of A with different histories, 100 ps input edges into 10 fF
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
* xdc starts settled with A high, falls at 1 ns, rises at 11 ns and falls again at 21 ns
va1 A1 0 pwl(0 {vdd} 1n {vdd} 1.1667n 0 11n 0 11.1667n {vdd} 21n {vdd} 21.1667n 0)
xdc A1 X1 VDD VDDH VSS ovel_lsup_1
c1 X1 0 10f
* xlow starts settled with A low, rises at 1 ns and falls at 11 ns
va2 A2 0 pwl(0 0 1n 0 1.1667n {vdd} 11n {vdd} 11.1667n 0)
xlow A2 X2 VDD VDDH VSS ovel_lsup_1
c2 X2 0 10f
.tran 5p 31n
.meas tran fall_dc trig v(A1) val='vdd/2' fall=1 targ v(X1) val='vddh/2' fall=1
.meas tran fall_repeat trig v(A1) val='vdd/2' fall=2 targ v(X1) val='vddh/2' fall=2
.meas tran fall_after_low trig v(A2) val='vdd/2' fall=1 targ v(X2) val='vddh/2' fall=1
.meas tran fall_dc_ps param='1e12*fall_dc'
.meas tran fall_repeat_ps param='1e12*fall_repeat'
.meas tran fall_after_low_ps param='1e12*fall_after_low'
.end
