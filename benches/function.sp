function: the channel in four quadrants at +/-10 mV, equalization running
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* quadrants pp, pn, np, nn for five periods each from 2.8125 us; the first period of each settles
.param t0=2.8125u
vxd xd 0 pwl(0 10m {t0+100u} 10m {t0+100.001u} -10m)
vyd yd 0 pwl(0 10m {t0+50u} 10m {t0+50.001u} -10m {t0+100u} -10m {t0+100.001u} 10m {t0+150u} 10m {t0+150.001u} -10m)

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) i(vgatep) i(vgaten) i(vdd) v(rfcopy) i(vrfcopy)
* step capped at 50 ns, as in the offset bench
tran 20n 202.9u 0 50n
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)

* R_f at this corner
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"

* equalized quadrants: summing-node currents and voltage over four periods
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran ip_pp avg i(vsump) from=12.8125u to=52.8125u
meas tran in_pp avg i(vsumn) from=12.8125u to=52.8125u
meas tran vsum_pp avg vsum from=12.8125u to=52.8125u
meas tran gp_pp avg i(vgatep) from=12.8125u to=52.8125u
meas tran gn_pp avg i(vgaten) from=12.8125u to=52.8125u
meas tran ip_pn avg i(vsump) from=62.8125u to=102.8125u
meas tran in_pn avg i(vsumn) from=62.8125u to=102.8125u
meas tran vsum_pn avg vsum from=62.8125u to=102.8125u
meas tran gp_pn avg i(vgatep) from=62.8125u to=102.8125u
meas tran gn_pn avg i(vgaten) from=62.8125u to=102.8125u
meas tran ip_np avg i(vsump) from=112.8125u to=152.8125u
meas tran in_np avg i(vsumn) from=112.8125u to=152.8125u
meas tran vsum_np avg vsum from=112.8125u to=152.8125u
meas tran gp_np avg i(vgatep) from=112.8125u to=152.8125u
meas tran gn_np avg i(vgaten) from=112.8125u to=152.8125u
meas tran ip_nn avg i(vsump) from=162.8125u to=202.8125u
meas tran in_nn avg i(vsumn) from=162.8125u to=202.8125u
meas tran vsum_nn avg vsum from=162.8125u to=202.8125u
meas tran gp_nn avg i(vgatep) from=162.8125u to=202.8125u
meas tran gn_nn avg i(vgaten) from=162.8125u to=202.8125u
let isum_pp = ip_pp - in_pp
let isum_pn = ip_pn - in_pn
let isum_np = ip_np - in_np
let isum_nn = ip_nn - in_nn
let igate_pp = gp_pp - gn_pp
let igate_pn = gp_pn - gn_pn
let igate_np = gp_np - gn_np
let igate_nn = gp_nn - gn_nn
echo "isum_pp = $&isum_pp"
echo "isum_pn = $&isum_pn"
echo "isum_np = $&isum_np"
echo "isum_nn = $&isum_nn"
echo "igate_pp = $&igate_pp"
echo "igate_pn = $&igate_pn"
echo "igate_np = $&igate_np"
echo "igate_nn = $&igate_nn"
echo "vsum_pp = $&vsum_pp"
echo "vsum_pn = $&vsum_pn"
echo "vsum_np = $&vsum_np"
echo "vsum_nn = $&vsum_nn"

* output ripple over the last period at +10/+10 mV
meas tran ripple_full pp vout from=42.8125u to=52.8125u
echo "ripple_full = $&ripple_full"

* OTA gain in the frozen phase, from the operating point at +10/+10 mV
meas tran frozen_vout find vout at=0
meas tran frozen_vsum find vsum at=0
let ota_frozen_gain = -frozen_vout/frozen_vsum
echo "ota_frozen_gain = $&ota_frozen_gain"

* OTA gain with equalization running, fitted to the averages of periods 1 to 19
let k = 1
while k < 20
  let period_start = 2.8125e-6 + 10e-6*k
  let period_end = period_start + 10e-6
  meas tran period_vout avg vout from=$&period_start to=$&period_end
  meas tran period_vsum avg vsum from=$&period_start to=$&period_end
  meas tran period_first find vout at=$&period_start
  meas tran period_last find vout at=$&period_end
  echo "period $&k $&period_vout $&period_vsum $&period_first $&period_last"
  let k = k + 1
end

* kicks of the four p2 edges in the last full-scale period
* Each kick is taken against the line through the 300 ns before its edge, because
* the output still relaxes by about 0.4 mV/us there and the kicks are small.
let kick_out = 0
let kick_sum = 0
let edge = 44.375e-6
while edge < 52e-6
  let line_start = edge - 320e-9
  let line_end = edge - 20e-9
  let window_end = edge + 300e-9
  meas tran out_start find vout at=$&line_start
  meas tran out_end find vout at=$&line_end
  meas tran sum_start find vsum at=$&line_start
  meas tran sum_end find vsum at=$&line_end
  let out_dev = vout - out_end - (out_end - out_start)*(time - line_end)/300e-9
  let sum_dev = vsum - sum_end - (sum_end - sum_start)*(time - line_end)/300e-9
  meas tran out_low min out_dev from=$&edge to=$&window_end
  meas tran out_high max out_dev from=$&edge to=$&window_end
  meas tran sum_low min sum_dev from=$&edge to=$&window_end
  meas tran sum_high max sum_dev from=$&edge to=$&window_end
  let out_step = (0 - out_low) + (out_high + out_low)*(out_high gt (0 - out_low))
  let kick_out = kick_out + (out_step - kick_out)*(out_step gt kick_out)
  let sum_step = (0 - sum_low) + (sum_high + sum_low)*(sum_high gt (0 - sum_low))
  let kick_sum = kick_sum + (sum_step - kick_sum)*(sum_step gt kick_sum)
  let edge = edge + 2.5e-6
end
echo "p2_kick_out_v = $&kick_out"
echo "p2_kick_sum_v = $&kick_sum"

* supply current and common modes over the first quadrant's window
meas tran idd avg i(vdd) from=12.8125u to=52.8125u
let supply_current_a = -idd
echo "supply_current_a = $&supply_current_a"
meas tran cmdev_out_max max vcmdev_out from=12.8125u to=202.8125u
meas tran cmdev_out_min min vcmdev_out from=12.8125u to=202.8125u
meas tran cmdev_sum_max max vcmdev_sum from=12.8125u to=202.8125u
meas tran cmdev_sum_min min vcmdev_sum from=12.8125u to=202.8125u
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
echo "cmdev_sum_max = $&cmdev_sum_max"
echo "cmdev_sum_min = $&cmdev_sum_min"
.endc
.end
