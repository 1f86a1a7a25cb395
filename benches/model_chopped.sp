model chopped: bias, averager and cmfb with the refresh capacitors and choppers clocked, at zero test current
.include interface.inc
vdd vdd 0 {vdd}
.include clocked.inc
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

.control
save v(sum_p) v(sum_n) v(vcm) v(vdd) i(vgatep) i(vgaten)
tran 20n 22.9u
let vsum = v(sum_p) - v(sum_n)
let igate = i(vgatep) - i(vgaten)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)

* one period after one that settles from the phase-0 operating point
meas tran remainder_vsum avg vsum from=12.8125u to=22.8125u
meas tran remainder_igate avg igate from=12.8125u to=22.8125u
meas tran vcm_start find v(vcm) at=0
meas tran vdd_start find v(vdd) at=0
let vcm_offset = vcm_start - vdd_start/2
echo "remainder draw $&remainder_vsum $&remainder_igate $&vcm_offset"

meas tran cmdev_chopped_sum_max max vcmdev_sum from=12.8125u to=22.8125u
meas tran cmdev_chopped_sum_min min vcmdev_sum from=12.8125u to=22.8125u
echo "cmdev_chopped_sum_max = $&cmdev_chopped_sum_max"
echo "cmdev_chopped_sum_min = $&cmdev_chopped_sum_min"
.endc
.end
