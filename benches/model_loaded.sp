model loaded: bias, averager and cmfb with the refresh capacitors and choppers clocked, driven by a test current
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

* the core's full-scale current (itest, set by the model bench), held for five periods
* from 2.8125 us; the first settles
itestp sum_p 0 dc {itest/2}
itestn sum_n 0 dc {-itest/2}

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm) i(vgatep) i(vgaten)
tran 20n 52.9u
let vsum = v(sum_p) - v(sum_n)
let igate = i(vgatep) - i(vgaten)

* summing-node voltage and gate chopper current over periods 1 to 4
let k = 1
while k < 5
  let period_start = 2.8125e-6 + 10e-6*k
  let period_end = period_start + 10e-6
  meas tran period_vsum avg vsum from=$&period_start to=$&period_end
  meas tran period_igate avg igate from=$&period_start to=$&period_end
  echo "loaded period $&period_vsum $&period_igate"
  let k = k + 1
end

let vcmdev_out = (v(outp) + v(outn))/2 - v(vcm)
let vcmdev_sum = (v(sum_p) + v(sum_n))/2 - v(vcm)
meas tran cmdev_loaded_out_max max vcmdev_out from=12.8125u to=52.8125u
meas tran cmdev_loaded_out_min min vcmdev_out from=12.8125u to=52.8125u
meas tran cmdev_loaded_sum_max max vcmdev_sum from=12.8125u to=52.8125u
meas tran cmdev_loaded_sum_min min vcmdev_sum from=12.8125u to=52.8125u
echo "cmdev_loaded_out_max = $&cmdev_loaded_out_max"
echo "cmdev_loaded_out_min = $&cmdev_loaded_out_min"
echo "cmdev_loaded_sum_max = $&cmdev_loaded_sum_max"
echo "cmdev_loaded_sum_min = $&cmdev_loaded_sum_min"
.endc
.end
