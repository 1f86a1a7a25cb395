offset: equalized output at zero input and at +10/+10 mV, from the summing-node currents
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* zero input for five periods from 2.8125 us, then +10/+10 mV; the first period of each settles
.param t0=2.8125u
vxd xd 0 pwl(0 0 {t0+50u} 0 {t0+50.001u} 10m)
vyd yd 0 pwl(0 0 {t0+50u} 0 {t0+50.001u} 10m)

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) v(rfcopy) i(vrfcopy) v(rfsheet)
tran 20n 102.9u
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)

* R_f at this corner
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"
meas tran rf_sheet_kohm find v(rfsheet) at=0
echo "rf_sheet_kohm = $&rf_sheet_kohm"

* equalized, four periods each
meas tran ip_zero avg i(vsump) from=12.8125u to=52.8125u
meas tran in_zero avg i(vsumn) from=12.8125u to=52.8125u
meas tran vsum_zero avg vsum from=12.8125u to=52.8125u
meas tran ip_full avg i(vsump) from=62.8125u to=102.8125u
meas tran in_full avg i(vsumn) from=62.8125u to=102.8125u
meas tran vsum_full avg vsum from=62.8125u to=102.8125u
let isum_full = ip_full - in_full
let isum_zero = ip_zero - in_zero
echo "isum_full = $&isum_full"
echo "isum_zero = $&isum_zero"
echo "vsum_full = $&vsum_full"
echo "vsum_zero = $&vsum_zero"

* common modes
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran cmdev_out_max max vcmdev_out from=12.8125u to=102.8125u
meas tran cmdev_out_min min vcmdev_out from=12.8125u to=102.8125u
meas tran cmdev_sum_max max vcmdev_sum from=12.8125u to=102.8125u
meas tran cmdev_sum_min min vcmdev_sum from=12.8125u to=102.8125u
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
echo "cmdev_sum_max = $&cmdev_sum_max"
echo "cmdev_sum_min = $&cmdev_sum_min"
.endc
.end
