* dc_low: a study stage settled with A low, its node voltages written for the stress check's hand calculation
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 0
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
.tran 10p 1n
.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
