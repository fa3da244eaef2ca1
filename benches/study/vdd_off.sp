* vdd_off: VDD ramped to 0 V in 10 ns with VDDH held for 185 ns more, A high (following VDD) and A low, node voltages for the stress check
vdd VDD 0 pwl(0 {vdd} 5n {vdd} 15n 0)
vddh VDDH 0 {vddh}
vss VSS 0 0
va1 A1 0 pwl(0 {vdd} 5n {vdd} 15n 0)
xhigh A1 X1 VDD VDDH VSS ovel_lsup_1
c1 X1 0 10f
xlow 0 X2 VDD VDDH VSS ovel_lsup_1
c2 X2 0 10f
.tran 10p 200n
.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
