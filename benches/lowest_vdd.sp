* lowest_vdd: the lowest VDD, in 20 mV steps down from 1.2 V, at which the shifter still switches both ways
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 pwl(0 0 2n 0 2.02n {vdd} 12n {vdd} 12.02n 0)
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
.control
let lowest = 0
let count = 0
while count < 46
  let supply = 1.2 - 0.02 * count
  alterparam vdd = $&supply
  reset
  tran 5p 22n
  meas tran x_high find v(x) at=11.5n
  meas tran x_low find v(x) at=21.5n
  let top = v(vddh)[0]
  if (x_high > 0.9 * top) & (x_low < 0.1 * top)
    let lowest = supply
  else
    break
  end
  let count = count + 1
end
* A shifter that does not switch at 1.2 V prints no figure, so that its row fails.
if lowest > 0
  echo lowest_vdd_v = $&lowest
end
.endc
.end
