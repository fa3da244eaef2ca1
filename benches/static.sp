* static: supply current of a settled level shifter in each input state, worst of the two per supply
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 pwl(0 0 20n 0 20.02n {vdd})
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
.tran 10p 40n
.meas tran vdd_low avg i(vdd) from=15n to=19n
.meas tran vdd_high avg i(vdd) from=35n to=39n
.meas tran vddh_low avg i(vddh) from=15n to=19n
.meas tran vddh_high avg i(vddh) from=35n to=39n
.meas tran idd_vdd_na param='1e9*max(abs(vdd_low), abs(vdd_high))'
.meas tran idd_vddh_na param='1e9*max(abs(vddh_low), abs(vddh_high))'
.end
