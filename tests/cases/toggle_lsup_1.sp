* ovel_lsup_1 toggled every 100 ns, each copy on its own supplies: the second simulation of the Liberty's arcs
* The test puts the corner's models, .param vdd vddh load ramp and the netlist's .include above this body.
* ramp is the input's full rail-to-rail ramp (the 20 to 80 % slew over 0.6). A rises at 100, 300 and 500 ns and
* falls at 200, 400 and 600 ns; the third rise and the third fall are measured, the second of each as a check that
* the run repeats itself.
* The characteriser's tolerances. At ngspice's default vntol and chgtol a small net VDD energy moves by 0.3 fJ
* (the rise at tt on an earlier sizing read -1.64 fJ against -1.33 fJ).
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16

* SUPPLIES
* Each supply is read through its own source. A 0 V meter in series with a supply makes the DC point fail every
* stepping method at ss, and ngspice's pseudo-transient fallback then stops on a time step too small.
vvdd VDD 0 {vdd}
vvddh VDDH 0 {vddh}
vvdd_high VDD_HIGH 0 {vdd}
vvddh_high VDDH_HIGH 0 {vddh}

* THE TOGGLED CELL
va A 0 pwl(0 0 100n 0 {100n + ramp} {vdd} 200n {vdd} {200n + ramp} 0 300n 0 {300n + ramp} {vdd}
+ 400n {vdd} {400n + ramp} 0 500n 0 {500n + ramp} {vdd} 600n {vdd} {600n + ramp} 0)
cload X 0 {load}
xcell A X VDD VDDH 0 ovel_lsup_1

* A SECOND COPY AT REST WITH A HIGH, for the high state's leakage; the toggled cell's DC start gives the low state's.
* Its A rises at 1 ns rather than starting high, because the DC point with one copy high took ngspice's
* pseudo-transient fallback at tt on one drawn sizing of the cell. It is read over its last 100 ns.
vhigh A_HIGH 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
cload_high X_HIGH 0 {load}
xhigh A_HIGH X_HIGH VDD_HIGH VDDH_HIGH 0 ovel_lsup_1

* Each edge owns the 100 ns from 0.2 ns before its ramp to 0.2 ns before the next one, so the windows tile the run.
.tran 1p 700n 0 10p

* DELAY, 50 % of A to 50 % of X, each from 10 ns before its edge
.meas tran d_rise_2 trig v(a) val='vdd / 2' td=290n rise=1 targ v(x) val='vddh / 2' td=290n rise=1
.meas tran d_fall_2 trig v(a) val='vdd / 2' td=390n fall=1 targ v(x) val='vddh / 2' td=390n fall=1
.meas tran d_rise_3 trig v(a) val='vdd / 2' td=490n rise=1 targ v(x) val='vddh / 2' td=490n rise=1
.meas tran d_fall_3 trig v(a) val='vdd / 2' td=590n fall=1 targ v(x) val='vddh / 2' td=590n fall=1

* LEAKAGE of each settled state
.meas tran i_vdd_low find i(vvdd) at=0
.meas tran i_vddh_low find i(vvddh) at=0
.meas tran i_vdd_high avg i(vvdd_high) from=599.8n to=699.8n
.meas tran i_vddh_high avg i(vvddh_high) from=599.8n to=699.8n

* CHARGE over each edge's window
.meas tran q_vdd_rise_2 integ i(vvdd) from=299.8n to=399.8n
.meas tran q_vddh_rise_2 integ i(vvddh) from=299.8n to=399.8n
.meas tran q_vdd_fall_2 integ i(vvdd) from=399.8n to=499.8n
.meas tran q_vddh_fall_2 integ i(vvddh) from=399.8n to=499.8n
.meas tran q_vdd_rise_3 integ i(vvdd) from=499.8n to=599.8n
.meas tran q_vddh_rise_3 integ i(vvddh) from=499.8n to=599.8n
.meas tran q_vdd_fall_3 integ i(vvdd) from=599.8n to=699.8n
.meas tran q_vddh_fall_3 integ i(vvddh) from=599.8n to=699.8n

* ENERGY in fJ, each supply's charge less its state's leakage over the window; a source's current is negative while
* it delivers, and the rise includes the load's C VDDH^2
.meas tran e_vdd_rise_2 param='-vdd * (q_vdd_rise_2 - i_vdd_high * 100n) * 1e15'
.meas tran e_vddh_rise_2 param='-vddh * (q_vddh_rise_2 - i_vddh_high * 100n) * 1e15'
.meas tran e_vdd_fall_2 param='-vdd * (q_vdd_fall_2 - i_vdd_low * 100n) * 1e15'
.meas tran e_vddh_fall_2 param='-vddh * (q_vddh_fall_2 - i_vddh_low * 100n) * 1e15'
.meas tran e_vdd_rise_3 param='-vdd * (q_vdd_rise_3 - i_vdd_high * 100n) * 1e15'
.meas tran e_vddh_rise_3 param='-vddh * (q_vddh_rise_3 - i_vddh_high * 100n) * 1e15'
.meas tran e_vdd_fall_3 param='-vdd * (q_vdd_fall_3 - i_vdd_low * 100n) * 1e15'
.meas tran e_vddh_fall_3 param='-vddh * (q_vddh_fall_3 - i_vddh_low * 100n) * 1e15'
.end
