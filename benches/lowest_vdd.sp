* lowest_vdd: the lowest VDD, in 20 mV steps down from 1.2 V, at which the shifter still switches both ways, in a short run and after a 1 s hold of each state
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0

* A is a unit pulse scaled to VDD, re-timed for each run
vunit UNIT 0 pulse(0 1 2n 20p 20p 9.98n 1)
ea A 0 UNIT 0 {vdd}
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f

* TIME STEPS
* A breakpoint every 20 ps from 0.1 ns before each edge of A to 3.9 ns after it, from sources that drive nothing, so
* that the edges after a hold are not left to a step cap of 10 ms and the truncation error alone.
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
xsteps1 STEPS1 steps td=1.9n
xsteps2 STEPS2 steps td=11.9n

* ngspice's default tolerances, restated because signoff applies a configuration's options to every deck and a
* tighter reltol can freeze a node that leaks at femtoamperes during the holds
.options reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7 gmin=1e-12 method=gear maxord=2

.control
let lowest = 0
let missing = 0
let count = 0
while count < 46
  let supply = 1.2 - 0.02 * count
  alterparam vdd = $&supply
  reset
  let passed = 1

* SHORT RUN, A rising from its DC point and falling 10 ns later
* judged stays at -1 where a measure is missing, which voids the sweep. Its comparisons are written gt and lt,
* because < and > outside an if redirect ngspice's output to a file.
  let judged = -1
  alter @v.xsteps1.vsteps[td] = 1.9n
  alter @v.xsteps2.vsteps[td] = 11.9n
  alter @vunit[pulse] = [ 0 1 2n 20p 20p 9.98n 1 ]
  tran 5p 22n
  meas tran x_high find v(x) at=11.5n
  meas tran x_low find v(x) at=21.5n
  let judged = (x_high gt 0.9 * v(vddh)[0]) & (x_low lt 0.1 * v(vddh)[0])
  destroy all
  if judged < 0
    echo no measure of the short run at VDD $&supply
    let missing = 1
    break
  end
  if judged eq 0
    break
  end

* HOLDS, each edge 1 s after the opposite one, with a step cap of 10 ms
* A starts settled in the state that the measured edge ends in. X is read 0.5 ns before the last edge and 9.5 ns
* after it.
  let judged = -1
  alter @v.xsteps1.vsteps[td] = 0.9n
  alter @v.xsteps2.vsteps[td] = 1.00000000092
  alter @vunit[pulse] = [ 1 0 1n 20p 20p 1 2 ]
  tran 1p 1.00000001102 0 10m
  meas tran x_low_held find v(x) at=1.00000000052
  meas tran x_high_after_hold find v(x) at=1.00000001052
  let judged = (x_low_held lt 0.1 * v(vddh)[0]) & (x_high_after_hold gt 0.9 * v(vddh)[0])
  destroy all
  if judged < 0
    echo no measure of the rise after the 1 s hold at VDD $&supply
    let missing = 1
    break
  end
  let passed = passed & judged

  let judged = -1
  alter @v.xsteps1.vsteps[td] = 0.9n
  alter @v.xsteps2.vsteps[td] = 1.00000000092
  alter @vunit[pulse] = [ 0 1 1n 20p 20p 1 2 ]
  tran 1p 1.00000001102 0 10m
  meas tran x_high_held find v(x) at=1.00000000052
  meas tran x_low_after_hold find v(x) at=1.00000001052
  let judged = (x_high_held gt 0.9 * v(vddh)[0]) & (x_low_after_hold lt 0.1 * v(vddh)[0])
  destroy all
  if judged < 0
    echo no measure of the fall after the 1 s hold at VDD $&supply
    let missing = 1
    break
  end
  let passed = passed & judged

  if passed
    let lowest = supply
  else
    break
  end
  let count = count + 1
end

* A shifter that does not switch at 1.2 V, or a sweep with a run that measured nothing, prints no figure, so that
* its row fails.
if (lowest > 0) & (missing eq 0)
  echo lowest_vdd_v = $&lowest
end
.endc
.end
