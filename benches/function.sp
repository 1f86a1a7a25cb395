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
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) i(vdd) v(rfcopy) i(vrfcopy)
tran 20n 202.9u
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)

* R_f at this corner
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"

* equalized quadrants: summing-node current and voltage over four periods
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran ip_pp avg i(vsump) from=12.8125u to=52.8125u
meas tran in_pp avg i(vsumn) from=12.8125u to=52.8125u
meas tran vsum_pp avg vsum from=12.8125u to=52.8125u
meas tran ip_pn avg i(vsump) from=62.8125u to=102.8125u
meas tran in_pn avg i(vsumn) from=62.8125u to=102.8125u
meas tran vsum_pn avg vsum from=62.8125u to=102.8125u
meas tran ip_np avg i(vsump) from=112.8125u to=152.8125u
meas tran in_np avg i(vsumn) from=112.8125u to=152.8125u
meas tran vsum_np avg vsum from=112.8125u to=152.8125u
meas tran ip_nn avg i(vsump) from=162.8125u to=202.8125u
meas tran in_nn avg i(vsumn) from=162.8125u to=202.8125u
meas tran vsum_nn avg vsum from=162.8125u to=202.8125u
let isum_pp = ip_pp - in_pp
let isum_pn = ip_pn - in_pn
let isum_np = ip_np - in_np
let isum_nn = ip_nn - in_nn
echo "isum_pp = $&isum_pp"
echo "isum_pn = $&isum_pn"
echo "isum_np = $&isum_np"
echo "isum_nn = $&isum_nn"
echo "vsum_pp = $&vsum_pp"
echo "vsum_pn = $&vsum_pn"
echo "vsum_np = $&vsum_np"
echo "vsum_nn = $&vsum_nn"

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
