testmode, equalized part: output at zero input from the summing-node currents
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* zero input from the start; the first period settles
vxd xd 0 dc 0
vyd yd 0 dc 0

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) v(rfcopy) i(vrfcopy)
tran 20n 52.9u
let vsum = v(sum_p) - v(sum_n)
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"
meas tran ip_zero avg i(vsump) from=12.8125u to=52.8125u
meas tran in_zero avg i(vsumn) from=12.8125u to=52.8125u
meas tran vsum_zero avg vsum from=12.8125u to=52.8125u
let isum_zero = ip_zero - in_zero
echo "isum_zero = $&isum_zero"
echo "vsum_zero = $&vsum_zero"
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmdev_eq_out_max max vcmdev_out from=12.8125u to=52.8125u
meas tran cmdev_eq_out_min min vcmdev_out from=12.8125u to=52.8125u
echo "cmdev_eq_out_max = $&cmdev_eq_out_max"
echo "cmdev_eq_out_min = $&cmdev_eq_out_min"
.endc
.end
