* contention: the level shifter must flip its latch both ways with the PMOS strong against a weak input
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 pwl(0 0 2n 0 2.02n {vdd} 12n {vdd} 12.02n 0)
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
.tran 5p 22n
.meas tran x_high_v find v(X) at=11.5n
.meas tran x_low_v find v(X) at=21.5n
.meas tran switches param='(x_high_v > 0.9*vddh) && (x_low_v < 0.1*vddh) ? 1 : 0'
.end
