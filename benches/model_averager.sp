model averager: bias, averager and cmfb in phase 0, driven by a test current at the summing nodes
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include frozen.inc
xbias ibias cascbias pcascbias vxcm vycm vcm iref vdd 0 bias
xaverager sum_p sum_n outp outn cmctl loadbias vcm iref vbcm vdc vdd 0 averager
xcmfb outp outn cmctl vcm vbcm vdc p1 p2 vdd 0 cmfb
* estimated wiring
cwsump sum_p 0 5f
cwsumn sum_n 0 5f
cwloadbias loadbias 0 20f
vxd xd 0 dc 0
vyd yd 0 dc 0

* the core's differential current, drawn from sum_p and returned to sum_n
* The level (itest) is the core's full-scale current, set by the model bench.
vlevel level 0 dc {itest}
itestp sum_p 0 dc 0
itestn sum_n 0 dc 0

.control
op
let itest = v(level)
set level = "$&itest"
let rf_sheet_kohm = v(rfsheet)
echo "rf_sheet_kohm = $&rf_sheet_kohm"
set case = 0
foreach sign 0 1 -1
  let next = $case + 1
  set case = "$&next"
  let half = $sign*$level/2
  let minus = -half
  alter itestp dc=$&half
  alter itestn dc=$&minus
  op
  let current = $sign*$level
  let vout = v(outp) - v(outn)
  let vsum = v(sum_p) - v(sum_n)
  let across = (v(outp) - v(sum_p)) - (v(outn) - v(sum_n))
  let cmdev_out = (v(outp) + v(outn))/2 - v(vcm)
  let cmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
  echo "averager test $&current $&vout $&vsum $&across"
  echo "cmdev_averager_out_$case = $&cmdev_out"
  echo "cmdev_averager_sum_$case = $&cmdev_sum"
end
.endc
.end
