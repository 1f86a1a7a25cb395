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
xseq clk rst_n pd test_en test_phase1 test_phase0 sx sy so p1 p2 sequencer_drive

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

* peak and trough from the raw extremes, as the startup bench takes them
meas tran step_peak max cmout from=202.8125u to=232.8125u
let step_level = step_peak - 0.02*(step_peak - step_base)
meas tran step_peak_time when cmout=$&step_level fall=1 td=202.8125u
meas tran step_final avg cmout from=222.8125u to=232.8125u
meas tran step_trough min cmout from=$&step_peak_time to=232.8125u
meas tran step_low min cmout from=202.8125u to=232.8125u
meas tran step_low_time min_at cmout from=202.8125u to=232.8125u
meas tran step_crest max cmout from=$&step_low_time to=232.8125u
meas tran ripple_max max cmout from=222.8125u to=232.8125u
meas tran ripple_min min cmout from=222.8125u to=232.8125u
let cm_ripple_mv = 1000*(ripple_max - ripple_min)
echo "step_base = $&step_base"
echo "step_peak = $&step_peak"
echo "step_final = $&step_final"
echo "step_trough = $&step_trough"
echo "step_low = $&step_low"
echo "step_crest = $&step_crest"
echo "cm_ripple_mv = $&cm_ripple_mv"
.endc
.end
