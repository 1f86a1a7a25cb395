offset: equalized output at zero input and at +10/+10 mV, from the summing-node currents
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* phase 0 starts at 2.8125 us; zero input for one and a half periods, then +10/+10 mV for
* one and a half, and the first half period of each settles
.param t0=2.8125u
vxd xd 0 pwl(0 0 {t0+15u} 0 {t0+15.001u} 10m)
vyd yd 0 pwl(0 0 {t0+15u} 0 {t0+15.001u} 10m)

* The outputs and the summing nodes are held together at the operating point and let
* go 1 ns into the run, so C_f starts empty instead of holding phase 0's raw offset,
* which the gate chopper would see through the OTA's finite gain for several R_f C_f.
.model initclamp sw ron=1 roff=1e15 vt=0.5 vh=0.1
vrelease release 0 pwl(0 1 1n 0)
sclampout outp outn release 0 initclamp
sclampsum sum_p sum_n release 0 initclamp

* One mismatch draw at fast_hot (sample 29) took its operating point with vcm at -15.5 kV, a false
* solution of the divider's xhigh_po bodies that gmin stepping walks into. Starting vcm at mid-supply
* avoids it.
.nodeset v(vcm)={vdd/2}

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vsump) i(vsumn) i(vgatep) i(vgaten) v(rfcopy) i(vrfcopy) v(rfsheet)
* Every clock and sequencer edge is a breakpoint, so the step needs no cap tighter
* than 50 ns between edges (20 ns took 14% more points for the same figures).
tran 20n 32.9u 0 50n
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)

* R_f at this corner
meas tran rf_volts find v(rfcopy) at=0
meas tran rf_current find i(vrfcopy) at=0
let rf_ohms = -rf_volts/rf_current
echo "rf_ohms = $&rf_ohms"
meas tran rf_sheet_kohm find v(rfsheet) at=0
echo "rf_sheet_kohm = $&rf_sheet_kohm"

* equalized, one period at zero input and one at full scale
meas tran ip_zero avg i(vsump) from=7.8125u to=17.8125u
meas tran in_zero avg i(vsumn) from=7.8125u to=17.8125u
meas tran vsum_zero avg vsum from=7.8125u to=17.8125u
meas tran ip_full avg i(vsump) from=22.8125u to=32.8125u
meas tran in_full avg i(vsumn) from=22.8125u to=32.8125u
meas tran vsum_full avg vsum from=22.8125u to=32.8125u
meas tran gp_zero avg i(vgatep) from=7.8125u to=17.8125u
meas tran gn_zero avg i(vgaten) from=7.8125u to=17.8125u
meas tran gp_full avg i(vgatep) from=22.8125u to=32.8125u
meas tran gn_full avg i(vgaten) from=22.8125u to=32.8125u
let isum_full = ip_full - in_full
let isum_zero = ip_zero - in_zero
let igate_full = gp_full - gn_full
let igate_zero = gp_zero - gn_zero
echo "igate_full = $&igate_full"
echo "igate_zero = $&igate_zero"
echo "isum_full = $&isum_full"
echo "isum_zero = $&isum_zero"
echo "vsum_full = $&vsum_full"
echo "vsum_zero = $&vsum_zero"

* output ripple over the zero-input period
meas tran ripple_zero pp vout from=7.8125u to=17.8125u
echo "ripple_zero = $&ripple_zero"

* common modes
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran cmdev_out_max max vcmdev_out from=7.8125u to=32.8125u
meas tran cmdev_out_min min vcmdev_out from=7.8125u to=32.8125u
meas tran cmdev_sum_max max vcmdev_sum from=7.8125u to=32.8125u
meas tran cmdev_sum_min min vcmdev_sum from=7.8125u to=32.8125u
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
echo "cmdev_sum_max = $&cmdev_sum_max"
echo "cmdev_sum_min = $&cmdev_sum_min"
.endc
.end
