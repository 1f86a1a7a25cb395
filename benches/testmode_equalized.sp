testmode, equalized part: output at zero input from the summing-node currents
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* zero input from the start; half a period after phase 0 starts at 2.8125 us settles, then one
* period is averaged
vxd xd 0 dc 0
vyd yd 0 dc 0

* The outputs and the summing nodes are held together at the operating point and let
* go 1 ns into the run, so C_f starts empty instead of holding phase 0's raw offset,
* which the gate chopper would see through the OTA's finite gain for several R_f C_f.
.model initclamp sw ron=1 roff=1e15 vt=0.5 vh=0.1
vrelease release 0 pwl(0 1 1n 0)
sclampout outp outn release 0 initclamp
sclampsum sum_p sum_n release 0 initclamp

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) i(vgatep) i(vgaten) v(rfcopy) i(vrfcopy)
* Every clock and sequencer edge is a breakpoint, so the step needs no cap tighter
* than 50 ns between edges (20 ns took 14% more points for the same figures).
tran 20n 17.9u 0 50n
let vsum = v(sum_p) - v(sum_n)
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"
meas tran ip_zero avg i(vsump) from=7.8125u to=17.8125u
meas tran in_zero avg i(vsumn) from=7.8125u to=17.8125u
meas tran vsum_zero avg vsum from=7.8125u to=17.8125u
meas tran gp_zero avg i(vgatep) from=7.8125u to=17.8125u
meas tran gn_zero avg i(vgaten) from=7.8125u to=17.8125u
let isum_zero = ip_zero - in_zero
let igate_zero = gp_zero - gn_zero
echo "isum_zero = $&isum_zero"
echo "igate_zero = $&igate_zero"
echo "vsum_zero = $&vsum_zero"
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmdev_eq_out_max max vcmdev_out from=7.8125u to=17.8125u
meas tran cmdev_eq_out_min min vcmdev_out from=7.8125u to=17.8125u
echo "cmdev_eq_out_max = $&cmdev_eq_out_max"
echo "cmdev_eq_out_min = $&cmdev_eq_out_min"
.endc
.end
