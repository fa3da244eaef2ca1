* ovel_lsup_1 toggled every 100 ns through series supply meters: the second simulation of the Liberty's arcs
* The test puts the corner's models, .param vdd vddh load ramp and the netlist's .include above this body.
* ramp is the input's full rail-to-rail ramp (the 20 to 80 % slew over 0.6). A rises at 100, 300 and 500 ns and
* falls at 200, 400 and 600 ns; the third rise and the third fall are measured, the second of each as a check that
* the run repeats itself.
.option klu method=gear reltol=1e-4 abstol=1e-13

* SUPPLIES AND METERS
vsupply_vdd VDD_SUPPLY 0 {vdd}
vsupply_vddh VDDH_SUPPLY 0 {vddh}
vmeter_vdd VDD_SUPPLY VDD 0
vmeter_vddh VDDH_SUPPLY VDDH 0

* THE TOGGLED CELL
va A 0 pwl(0 0 100n 0 {100n + ramp} {vdd} 200n {vdd} {200n + ramp} 0 300n 0 {300n + ramp} {vdd}
+ 400n {vdd} {400n + ramp} 0 500n 0 {500n + ramp} {vdd} 600n {vdd} {600n + ramp} 0)
cload X 0 {load}
xcell A X VDD VDDH 0 ovel_lsup_1

* A SECOND COPY AT REST WITH A HIGH, for the high state's leakage; the toggled cell's DC start gives the low state's
vmeter_vdd_high VDD_SUPPLY VDD_HIGH 0
vmeter_vddh_high VDDH_SUPPLY VDDH_HIGH 0
vhigh A_HIGH 0 {vdd}
cload_high X_HIGH 0 {load}
xhigh A_HIGH X_HIGH VDD_HIGH VDDH_HIGH 0 ovel_lsup_1

* Each edge owns the 100 ns from 0.2 ns before its ramp to 0.2 ns before the next one, so the windows tile the run.
.tran 1p 700n 0 10p

* DELAY, 50 % of A to 50 % of X
.meas tran d_rise_2 trig v(a) val='vdd / 2' rise=2 targ v(x) val='vddh / 2' rise=2
.meas tran d_fall_2 trig v(a) val='vdd / 2' fall=2 targ v(x) val='vddh / 2' fall=2
.meas tran d_rise_3 trig v(a) val='vdd / 2' rise=3 targ v(x) val='vddh / 2' rise=3
.meas tran d_fall_3 trig v(a) val='vdd / 2' fall=3 targ v(x) val='vddh / 2' fall=3

* LEAKAGE of each settled state
.meas tran i_vdd_low find i(vmeter_vdd) at=0
.meas tran i_vddh_low find i(vmeter_vddh) at=0
.meas tran i_vdd_high avg i(vmeter_vdd_high) from=0 to=699.8n
.meas tran i_vddh_high avg i(vmeter_vddh_high) from=0 to=699.8n

* CHARGE over each edge's window
.meas tran q_vdd_rise_2 integ i(vmeter_vdd) from=299.8n to=399.8n
.meas tran q_vddh_rise_2 integ i(vmeter_vddh) from=299.8n to=399.8n
.meas tran q_vdd_fall_2 integ i(vmeter_vdd) from=399.8n to=499.8n
.meas tran q_vddh_fall_2 integ i(vmeter_vddh) from=399.8n to=499.8n
.meas tran q_vdd_rise_3 integ i(vmeter_vdd) from=499.8n to=599.8n
.meas tran q_vddh_rise_3 integ i(vmeter_vddh) from=499.8n to=599.8n
.meas tran q_vdd_fall_3 integ i(vmeter_vdd) from=599.8n to=699.8n
.meas tran q_vddh_fall_3 integ i(vmeter_vddh) from=599.8n to=699.8n

* ENERGY in fJ, each supply's charge less its state's leakage over the window; the rise includes the load's C VDDH^2
.meas tran e_vdd_rise_2 param='vdd * (q_vdd_rise_2 - i_vdd_high * 100n) * 1e15'
.meas tran e_vddh_rise_2 param='vddh * (q_vddh_rise_2 - i_vddh_high * 100n) * 1e15'
.meas tran e_vdd_fall_2 param='vdd * (q_vdd_fall_2 - i_vdd_low * 100n) * 1e15'
.meas tran e_vddh_fall_2 param='vddh * (q_vddh_fall_2 - i_vddh_low * 100n) * 1e15'
.meas tran e_vdd_rise_3 param='vdd * (q_vdd_rise_3 - i_vdd_high * 100n) * 1e15'
.meas tran e_vddh_rise_3 param='vddh * (q_vddh_rise_3 - i_vddh_high * 100n) * 1e15'
.meas tran e_vdd_fall_3 param='vdd * (q_vdd_fall_3 - i_vdd_low * 100n) * 1e15'
.meas tran e_vddh_fall_3 param='vddh * (q_vddh_fall_3 - i_vddh_low * 100n) * 1e15'
.end
