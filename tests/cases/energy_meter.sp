* ovel_lsup_1 supply energy through series meters, tt, 0.1 ns input slew, 10 fF load

* SUPPLIES AND METERS
vsupply_vdd VDD_SUPPLY 0 1.2
vsupply_vddh VDDH_SUPPLY 0 3.3
vmeter_vdd VDD_SUPPLY VDD 0
vmeter_vddh VDDH_SUPPLY VDDH 0

* STIMULUS
* The 20 to 80 % slew of 0.1 ns is a full ramp of 0.1667 ns, after 0.2 ns settled.
va A 0 pwl(0 {a_from} 0.2n {a_from} 0.3666667n {a_to})
cload X 0 10f
xcell A X VDD VDDH 0 ovel_lsup_1

* ENERGY
* The window closes 3.4 ns after the ramp (3 ns plus 40 ns/pF of load), as in the characteriser.
* The run goes a little past it because a find at the very last step falls out of the interval.
* Leakage over the window is taken off with the current at its end, again as in the characteriser.
.tran 1p 3.8n
.meas tran q_vdd integ i(vmeter_vdd) from=0 to=3.7666667n
.meas tran q_vddh integ i(vmeter_vddh) from=0 to=3.7666667n
.meas tran i_vdd_end find i(vmeter_vdd) at=3.7666667n
.meas tran i_vddh_end find i(vmeter_vddh) at=3.7666667n
.meas tran e_vdd_pj param='1.2 * (q_vdd - i_vdd_end * 3.7666667n) * 1e12'
.meas tran e_vddh_pj param='3.3 * (q_vddh - i_vddh_end * 3.7666667n) * 1e12'
.end
