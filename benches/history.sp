* history: each edge of X after the opposite edge and holds of 10 ns to 1 s, from the DC point, and after a push of each internal node; 100 ps input edges into 10 fF
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0

* A is a unit pulse scaled to VDD, re-timed for each run; 100 ps from 20 to 80 % is 166.667 ps from rail to rail
vunit UNIT 0 pulse(0 1 1n 166.667p 166.667p 10n 2)
ea A 0 UNIT 0 {vdd}
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f

* SUPPLY METERS, the current each supply delivers at 1 V per A
hvdd IVDD 0 vdd -1
hvddh IVDDH 0 vddh -1

* TIME STEPS
* A breakpoint every 20 ps from 0.1 ns before each edge of A to 3.9 ns after it, from sources that drive nothing.
* Without them a step cap of a hundredth of a long hold leaves the edge to the truncation error alone, which at
* reltol 1e-3 made the fall 4 % fast and its VDD energy 6 % low; with them the default and 1e-4 agree within 1 ps.
* xsteps2 is moved onto the last edge of each run.
.subckt steps STEPS td=0
vsteps STEPS 0 pwl(
+ 0p 0 20p 1 40p 0 60p 1 80p 0 100p 1 120p 0 140p 1 160p 0 180p 1 200p 0 220p 1 240p 0 260p 1 280p 0 300p 1 320p 0
+ 340p 1 360p 0 380p 1 400p 0 420p 1 440p 0 460p 1 480p 0 500p 1 520p 0 540p 1 560p 0 580p 1 600p 0 620p 1 640p 0 660p
+ 1 680p 0 700p 1 720p 0 740p 1 760p 0 780p 1 800p 0 820p 1 840p 0 860p 1 880p 0 900p 1 920p 0 940p 1 960p 0 980p 1
+ 1000p 0 1020p 1 1040p 0 1060p 1 1080p 0 1100p 1 1120p 0 1140p 1 1160p 0 1180p 1 1200p 0 1220p 1 1240p 0 1260p 1
+ 1280p 0 1300p 1 1320p 0 1340p 1 1360p 0 1380p 1 1400p 0 1420p 1 1440p 0 1460p 1 1480p 0 1500p 1 1520p 0 1540p 1
+ 1560p 0 1580p 1 1600p 0 1620p 1 1640p 0 1660p 1 1680p 0 1700p 1 1720p 0 1740p 1 1760p 0 1780p 1 1800p 0 1820p 1
+ 1840p 0 1860p 1 1880p 0 1900p 1 1920p 0 1940p 1 1960p 0 1980p 1 2000p 0 2020p 1 2040p 0 2060p 1 2080p 0 2100p 1
+ 2120p 0 2140p 1 2160p 0 2180p 1 2200p 0 2220p 1 2240p 0 2260p 1 2280p 0 2300p 1 2320p 0 2340p 1 2360p 0 2380p 1
+ 2400p 0 2420p 1 2440p 0 2460p 1 2480p 0 2500p 1 2520p 0 2540p 1 2560p 0 2580p 1 2600p 0 2620p 1 2640p 0 2660p 1
+ 2680p 0 2700p 1 2720p 0 2740p 1 2760p 0 2780p 1 2800p 0 2820p 1 2840p 0 2860p 1 2880p 0 2900p 1 2920p 0 2940p 1
+ 2960p 0 2980p 1 3000p 0 3020p 1 3040p 0 3060p 1 3080p 0 3100p 1 3120p 0 3140p 1 3160p 0 3180p 1 3200p 0 3220p 1
+ 3240p 0 3260p 1 3280p 0 3300p 1 3320p 0 3340p 1 3360p 0 3380p 1 3400p 0 3420p 1 3440p 0 3460p 1 3480p 0 3500p 1
+ 3520p 0 3540p 1 3560p 0 3580p 1 3600p 0 3620p 1 3640p 0 3660p 1 3680p 0 3700p 1 3720p 0 3740p 1 3760p 0 3780p 1
+ 3800p 0 3820p 1 3840p 0 3860p 1 3880p 0 3900p 1 3920p 0 3940p 1 3960p 0 3980p 1 4000p 0
+ ) td={td}
.ends steps
xsteps1 STEPS1 steps td=0.9n
xsteps2 STEPS2 steps td=11.066667n

* PUSH SWITCHES
* Each closes onto its own source while the shared gate is high and its block source is low. The gate opens 10 ns
* after the end of the first edge for 0.2 ns. Off, a switch leaks 3e-20 A, far below what the holds could feel.
.model push sw vt=0.5 vh=0 ron=1 roff=1e20
vgate GATE 0 pulse(0 1 11.166667n 1p 1p 0.2n 1)
spush_ab xdut.ab PUSH_AB GATE BLOCK_AB push
vpush_ab PUSH_AB 0 0
vblock_ab BLOCK_AB 0 1
spush_m1 xdut.m1 PUSH_M1 GATE BLOCK_M1 push
vpush_m1 PUSH_M1 0 0
vblock_m1 BLOCK_M1 0 1
spush_m2 xdut.m2 PUSH_M2 GATE BLOCK_M2 push
vpush_m2 PUSH_M2 0 0
vblock_m2 BLOCK_M2 0 1
spush_d1 xdut.d1 PUSH_D1 GATE BLOCK_D1 push
vpush_d1 PUSH_D1 0 0
vblock_d1 BLOCK_D1 0 1
spush_d2 xdut.d2 PUSH_D2 GATE BLOCK_D2 push
vpush_d2 PUSH_D2 0 0
vblock_d2 BLOCK_D2 0 1
spush_p1 xdut.p1 PUSH_P1 GATE BLOCK_P1 push
vpush_p1 PUSH_P1 0 0
vblock_p1 BLOCK_P1 0 1
spush_p2 xdut.p2 PUSH_P2 GATE BLOCK_P2 push
vpush_p2 PUSH_P2 0 0
vblock_p2 BLOCK_P2 0 1
spush_xp xdut.xp PUSH_XP GATE BLOCK_XP push
vpush_xp PUSH_XP 0 0
vblock_xp BLOCK_XP 0 1
spush_xn xdut.xn PUSH_XN GATE BLOCK_XN push
vpush_xn PUSH_XN 0 0
vblock_xn BLOCK_XN 0 1

* ngspice's default tolerances, restated because signoff applies a configuration's options to every deck; a tighter
* reltol can freeze a node that leaks at femtoamperes, which the self-check below is there to see. Gear integration
* rather than the default trapezoidal, whose ringing on the supply currents never lets them settle.
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7 gmin=1e-12 method=gear maxord=2

.control
set filetype=binary
save v(a) v(x) v(vdd) v(vddh) v(ivdd) v(ivddh) v(xdut.ab) v(xdut.m1) v(xdut.m2) v(xdut.d1) v(xdut.d2) v(xdut.p1) v(xdut.p2) v(xdut.xp) v(xdut.xn)

* HOLDS
* A starts settled in the state the run's last edge ends in, leaves it at 1 ns and comes back after the hold. Each
* run's step cap is a hundredth of its hold, and it ends 200 ns after the last edge.
alter @v.xsteps2.vsteps[td] = 11.066667n
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 10n 2 ]
tran 1p 211.2n 0 0.1n
write hold_rise_10ns.raw
destroy all
alter @v.xsteps2.vsteps[td] = 1.001066667u
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 1u 2 ]
tran 1p 1.2012u 0 10n
write hold_rise_1us.raw
destroy all
alter @v.xsteps2.vsteps[td] = 100.001066667u
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 100u 2 ]
tran 1p 100.2012u 0 1u
write hold_rise_100us.raw
destroy all
alter @v.xsteps2.vsteps[td] = 10.000001066667m
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 10m 2 ]
tran 1p 10.0002012m 0 100u
write hold_rise_10ms.raw
destroy all
alter @v.xsteps2.vsteps[td] = 1.000000001066667
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 1 2 ]
tran 1p 1.0000002012 0 10m
write hold_rise_1s.raw
destroy all
alter @v.xsteps2.vsteps[td] = 11.066667n
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 10n 2 ]
tran 1p 211.2n 0 0.1n
write hold_fall_10ns.raw
destroy all
alter @v.xsteps2.vsteps[td] = 1.001066667u
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 1u 2 ]
tran 1p 1.2012u 0 10n
write hold_fall_1us.raw
destroy all
alter @v.xsteps2.vsteps[td] = 100.001066667u
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 100u 2 ]
tran 1p 100.2012u 0 1u
write hold_fall_100us.raw
destroy all
alter @v.xsteps2.vsteps[td] = 10.000001066667m
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 10m 2 ]
tran 1p 10.0002012m 0 100u
write hold_fall_10ms.raw
destroy all
alter @v.xsteps2.vsteps[td] = 1.000000001066667
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 1 2 ]
tran 1p 1.0000002012 0 10m
write hold_fall_1s.raw
destroy all

* FROM THE DC POINT
alter @v.xsteps2.vsteps[td] = 1
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 1 2 ]
tran 1p 201.2n 0 0.1n
write dc_rise.raw
destroy all
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 1 2 ]
tran 1p 201.2n 0 0.1n
write dc_fall.raw
destroy all

* SELF-CHECK, the 1 s holds again at reltol 1e-4
option reltol=1e-4
alter @v.xsteps2.vsteps[td] = 1.000000001066667
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 1 2 ]
tran 1p 1.0000002012 0 10m
write check_rise_1s.raw
destroy all
alter @v.xsteps2.vsteps[td] = 1.000000001066667
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 1 2 ]
tran 1p 1.0000002012 0 10m
write check_fall_1s.raw
destroy all
option reltol=1e-3

* PUSHES
* After the unpushed run each push source is set 0.3 V above the node's level in it during the push, and 0.6 V
* lower for the second run. The next edge comes 10 ns after the push.
alter @v.xsteps2.vsteps[td] = 21.266667n
alter @vunit[pulse] = [ 0 1 1n 166.667p 166.667p 20.2n 2 ]
tran 1p 41.6n 0 0.1n
write push_rise_none.raw
foreach node ab m1 m2 d1 d2 p1 p2 xp xn
  meas tran level find v(xdut.{$node}) at=11.2667n
  let up = level + 0.3
  alter vpush_{$node} dc = $&up
end
destroy all
foreach node ab m1 m2 d1 d2 p1 p2 xp xn
  alter vblock_{$node} dc = 0
  tran 1p 41.6n 0 0.1n
  write push_rise_{$node}_up.raw
  destroy all
  let down = @vpush_{$node}[dc] - 0.6
  alter vpush_{$node} dc = $&down
  tran 1p 41.6n 0 0.1n
  write push_rise_{$node}_down.raw
  destroy all
  alter vblock_{$node} dc = 1
end

alter @v.xsteps2.vsteps[td] = 21.266667n
alter @vunit[pulse] = [ 1 0 1n 166.667p 166.667p 20.2n 2 ]
tran 1p 41.6n 0 0.1n
write push_fall_none.raw
foreach node ab m1 m2 d1 d2 p1 p2 xp xn
  meas tran level find v(xdut.{$node}) at=11.2667n
  let up = level + 0.3
  alter vpush_{$node} dc = $&up
end
destroy all
foreach node ab m1 m2 d1 d2 p1 p2 xp xn
  alter vblock_{$node} dc = 0
  tran 1p 41.6n 0 0.1n
  write push_fall_{$node}_up.raw
  destroy all
  let down = @vpush_{$node}[dc] - 0.6
  alter vpush_{$node} dc = $&down
  tran 1p 41.6n 0 0.1n
  write push_fall_{$node}_down.raw
  destroy all
  alter vblock_{$node} dc = 1
end
quit
.endc
.end
