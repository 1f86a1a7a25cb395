model swing: bias, averager and cmfb in phase 0, output under a test current for 0.1 to 3 V
.include interface.inc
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

* test current for each intended output, through R_f as the averager's run found it
* (rftest), starting at the first point rather than at zero current
vrf rflevel 0 dc {rftest}
itestp sum_p 0 dc {0.05/rftest}
itestn sum_n 0 dc {-0.05/rftest}

.control
* a false operating point, with vcm far from mid-supply, is solved again by source stepping
op
if abs(v(vcm) - v(vdd)/2) gt 0.1
  option gminsteps=0
  op
end
let rf = v(rflevel)
set rf = "$&rf"
let cmdev_vcm = v(vcm) - v(vdd)/2
echo "cmdev_swing_vcm = $&cmdev_vcm"
set step = 1
while $step <= 30
  let intended = 0.1*$step
  let half = intended/$rf/2
  let minus = -half
  alter itestp dc=$&half
  alter itestn dc=$&minus
  op
  if abs(v(vcm) - v(vdd)/2) gt 0.1
    option gminsteps=0
    op
  end
  let intended = 0.1*$step
  let vout = v(outp) - v(outn)
  let vsum = v(sum_p) - v(sum_n)
  let cmout = (v(outp) + v(outn))/2 - v(vcm)
  echo "swing point $&intended $&vout $&vsum $&cmout"
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
