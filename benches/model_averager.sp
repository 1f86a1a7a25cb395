model averager: bias, averager and cmfb in phase 0, driven by a test current at the summing nodes
.include interface.inc
.include rf_replica.inc
vdd vdd 0 {vdd}
.include frozen.inc
xbias ibias cascbias pcascbias vxcm vycm vcm iref pd vdd 0 bias
vgatep sum_p gate_p 0
vgaten sum_n gate_n 0
xaverager sum_p sum_n gate_p gate_n outp outn cmctl loadbias vcm iref vbcm vdc so pd vdd 0 averager
xcmfb outp outn cmctl vcm vbcm vdc p1 p2 pd vdd 0 cmfb
* estimated wiring
cwsump sum_p 0 5f
cwsumn sum_n 0 5f
cwloadbias loadbias 0 20f
vxd xd 0 dc 0
vyd yd 0 dc 0

* the core's differential current (itest, set by the model bench), drawn from sum_p and
* returned to sum_n, then reversed
itestp sum_p 0 dc {itest/2}
itestn sum_n 0 dc {-itest/2}
vlevel level 0 dc {itest}

.control
* An operating point with vcm far from mid-supply is a false one of the xhigh_po bodies
* (about one mismatch draw in 30 at -40 or 85 C), and is solved again by source
* stepping alone.
op
if abs(v(vcm) - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
end
let current = v(level)
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)
let across = (v(outp) - v(sum_p)) - (v(outn) - v(sum_n))
let cmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
let rf_sheet_kohm = v(rfsheet)
echo "rf_sheet_kohm = $&rf_sheet_kohm"
echo "averager test $&current $&vout $&vsum $&across"
echo "cmdev_averager_out_1 = $&cmdev_out"
echo "cmdev_averager_sum_1 = $&cmdev_sum"

let minus = -current/2
let half = current/2
alter itestp dc=$&minus
alter itestn dc=$&half
op
if abs(v(vcm) - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
end
let current = -v(level)
let vout = v(outp) - v(outn)
let vsum = v(sum_p) - v(sum_n)
let across = (v(outp) - v(sum_p)) - (v(outn) - v(sum_n))
let cmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let cmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
echo "averager test $&current $&vout $&vsum $&across"
echo "cmdev_averager_out_2 = $&cmdev_out"
echo "cmdev_averager_sum_2 = $&cmdev_sum"
.endc
.end
