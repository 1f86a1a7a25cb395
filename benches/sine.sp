sine: mean of a squared 2.5 kHz sine of 10 mV peak on both inputs, equalization running
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* +10/+10 mV for five periods from 2.8125 us, then a sine of 10 mV peak on both inputs
.param t0=2.8125u
vxdc xm 0 pwl(0 10m {t0+50u} 10m {t0+50.001u} 0)
vxd xd xm sin(0 10m 2.5k {t0+50u})
vydc ym 0 pwl(0 10m {t0+50u} 10m {t0+50.001u} 0)
vyd yd ym sin(0 10m 2.5k {t0+50u})

* reltol of 1e-3 rather than signoff's 1e-4, since the squared sine's mean moved by
* under 0.002% of full scale with it and the run took about 40% less time
.options reltol=1e-3

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) i(vgatep) i(vgaten) v(rfcopy) i(vrfcopy)
* step capped at 50 ns, as in the offset bench
tran 20n 273u 0 50n
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)

* R_f at this corner
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"

* dc full scale over four periods, then the sine over one period of its square (20 equalization periods)
meas tran ip_full avg i(vsump) from=12.8125u to=52.8125u
meas tran in_full avg i(vsumn) from=12.8125u to=52.8125u
meas tran vsum_full avg vsum from=12.8125u to=52.8125u
meas tran ip_sine avg i(vsump) from=72.8125u to=272.8125u
meas tran in_sine avg i(vsumn) from=72.8125u to=272.8125u
meas tran vsum_sine avg vsum from=72.8125u to=272.8125u
meas tran gp_full avg i(vgatep) from=12.8125u to=52.8125u
meas tran gn_full avg i(vgaten) from=12.8125u to=52.8125u
meas tran gp_sine avg i(vgatep) from=72.8125u to=272.8125u
meas tran gn_sine avg i(vgaten) from=72.8125u to=272.8125u
let isum_full = ip_full - in_full
let isum_sine = ip_sine - in_sine
let igate_full = gp_full - gn_full
let igate_sine = gp_sine - gn_sine
echo "isum_full = $&isum_full"
echo "isum_sine = $&isum_sine"
echo "igate_full = $&igate_full"
echo "igate_sine = $&igate_sine"
echo "vsum_full = $&vsum_full"
echo "vsum_sine = $&vsum_sine"
meas tran ripple_pp pp vout from=72.8125u to=272.8125u
echo "ripple_pp = $&ripple_pp"

let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran cmdev_out_max max vcmdev_out from=12.8125u to=272.8125u
meas tran cmdev_out_min min vcmdev_out from=12.8125u to=272.8125u
meas tran cmdev_sum_max max vcmdev_sum from=12.8125u to=272.8125u
meas tran cmdev_sum_min min vcmdev_sum from=12.8125u to=272.8125u
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
echo "cmdev_sum_max = $&cmdev_sum_max"
echo "cmdev_sum_min = $&cmdev_sum_min"
.endc
.end
