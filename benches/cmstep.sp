cmstep: the startup bench's common-mode current step alone, from the operating point with the CMFB clocked
.include channel.inc
.include interface.inc
.include $ROOT/benches/sequencer.inc
vdd vdd 0 {vdd}
vxd xd 0 dc 0
vyd yd 0 dc 0

* sequencer on a 1.6 MHz clock, reset released at 2 us, phase 0 from 2.8125 us every 10 us
vclk clk 0 pulse(0 {vdd} 312n 1n 1n 311.5n 625n)
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vten test_en 0 0
vtp1 test_phase1 0 0
vtp0 test_phase0 0 0
xseq clk rst_n test_en test_phase1 test_phase0 sx sy so p1 p2 sequencer_drive

* the startup bench's step of 200 nA a side, here after 20 periods
istepp 0 outp pwl(0 0 202.8125u 0 202.8135u 200n 232.8125u 200n 232.8135u 0)
istepn 0 outn pwl(0 0 202.8125u 0 202.8135u 200n 232.8125u 200n 232.8135u 0)

.control
save v(outp) v(outn) v(vcm)
tran 20n 233u
let cmout = (v(outp) + v(outn))/2 - v(vcm)

* the period before the step must have settled
meas tran step_base avg cmout from=192.8125u to=202.8125u
meas tran step_before avg cmout from=182.8125u to=192.8125u
let cmdev_base = step_base
let cmdev_drift = step_base - step_before
echo "cmdev_base = $&cmdev_base"
echo "cmdev_drift = $&cmdev_drift"

* The refresh leaves a ripple of about 1.3 mV peak to peak on the output common mode, so the step's
* peak and trough are taken from averages over each 2.5 us refresh period. Raw extremes would count half
* the ripple as overshoot.
let step_peak = step_base
let step_trough = step_base
let period = 0
while period < 12
  let start = 202.8125e-6 + period*2.5e-6
  let stop = start + 2.5e-6
  meas tran window avg cmout from=$&start to=$&stop
  if window > step_peak
    let step_peak = window
    let step_trough = window
  end
  if window < step_trough
    let step_trough = window
  end
  let period = period + 1
end
meas tran step_final avg cmout from=222.8125u to=232.8125u
meas tran ripple_max max cmout from=222.8125u to=232.8125u
meas tran ripple_min min cmout from=222.8125u to=232.8125u
let cm_ripple_mv = 1000*(ripple_max - ripple_min)
echo "step_base = $&step_base"
echo "step_peak = $&step_peak"
echo "step_final = $&step_final"
echo "step_trough = $&step_trough"
echo "cm_ripple_mv = $&cm_ripple_mv"
.endc
.end
