wakeup: output after pd falls, +10/+10 mV on both inputs, equalization running
.include channel.inc
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include clocked.inc

* powered down from the operating point, woken at 5 us
.param pd_on=1 pd_fall=5u
vxd xd 0 dc 10m
vyd yd 0 dc 10m

* The wake-up is read in whole periods and its settled value to 1% of full scale, so the bench
* takes reltol 1e-3: at slow_cold the wake-up came out the same and the settled output 9 uV apart,
* for 36% less processor time (design notes).
.options reltol=1e-3

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) v(pd) v(rfsheet)
* The first millisecond after pd falls must show the whole settling, so the run goes on
* for 1.2 ms, and the last 200 us show that the output has stopped moving.
tran 20n 1.205m 0 50n
let vout = v(outp) - v(outn)

* R_f's sheet resistance at this corner, which sets the temperature coefficient that
* ngspice drops
meas tran rf_sheet_kohm find v(rfsheet) at=0
echo "rf_sheet_kohm = $&rf_sheet_kohm"

* pd's fall, the time origin
meas tran pd_fall_s when v(pd)=0.9 fall=1
echo "pd_fall_s = $&pd_fall_s"

* period averages from pd's fall
let k = 0
while k < 120
  let period_start = 5e-6 + 10e-6*k
  let period_end = period_start + 10e-6
  meas tran period_vout avg vout from=$&period_start to=$&period_end
  echo "wake $&k $&period_start $&period_end $&period_vout"
  let k = k + 1
end

* common modes once woken, over the last 100 us
let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran cmdev_out_max max vcmdev_out from=1.105m to=1.205m
meas tran cmdev_out_min min vcmdev_out from=1.105m to=1.205m
meas tran cmdev_sum_max max vcmdev_sum from=1.105m to=1.205m
meas tran cmdev_sum_min min vcmdev_sum from=1.105m to=1.205m
echo "cmdev_out_max = $&cmdev_out_max"
echo "cmdev_out_min = $&cmdev_out_min"
echo "cmdev_sum_max = $&cmdev_sum_max"
echo "cmdev_sum_min = $&cmdev_sum_min"
.endc
.end
