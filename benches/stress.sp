* stress: terminal voltages of every device through both edges of A, fastest input slew, largest and smallest load
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
* 10 ps from 20 to 80 %, the fastest slew of the Liberty grid, is a 16.67 ps ramp from rail to rail
va A 0 pwl(0 0 1n 0 1.01667n {vdd} 9n {vdd} 9.01667n 0)
xlarge A XL VDD VDDH VSS ovel_lsup_1
cl XL 0 100f
xsmall A XS VDD VDDH VSS ovel_lsup_1
cs XS 0 1f
.tran 5p 17n
.meas tran large_high find v(XL) at=8.5n
.meas tran large_low find v(XL) at=16.5n
.meas tran small_high find v(XS) at=8.5n
.meas tran small_low find v(XS) at=16.5n
.meas tran switches param='(min(large_high, small_high) > 0.9*vddh) && (max(large_low, small_low) < 0.1*vddh) ? 1 : 0'
.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
