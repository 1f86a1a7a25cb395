startup: supply ramp, a common-mode current step with the CMFB clocked, then 1 ms with the clock stopped
.include channel.inc
.include interface.inc
.include $ROOT/benches/sequencer.inc
vdd vdd 0 pwl(0 0 20u {vdd})
vxd xd 0 dc 0
vyd yd 0 dc 0

* The clock stops after 547 pulses, at 341.9 us. A pulse count rather than a gate
* on the clock, because a gated pulse source still sets a breakpoint at every edge.
vclk clk 0 pulse(0 {vdd} 312n 1n 1n 311.5n 625n 547)
vrst rst_n 0 pwl(0 0 30.1u 0 30.101u {vdd})
vten test_en 0 0
vtp1 test_phase1 0 0
vtp0 test_phase0 0 0
xseq clk rst_n pd test_en test_phase1 test_phase0 sx sy so p1 p2 sequencer_drive

* common-mode current step of 200 nA a side from 280.9375 to 310.9375 us; periods start at 30.9375 + 10k us
istepp 0 outp pwl(0 0 280.9375u 0 280.9385u 200n 310.9375u 200n 310.9385u 0)
istepn 0 outn pwl(0 0 280.9375u 0 280.9385u 200n 310.9375u 200n 310.9385u 0)

.control
save v(outp) v(outn) v(sum_p) v(sum_n) v(vcm)
* The stopped clock leaves no edges, so the step is capped at 1 us rather than at
* tstep, which alone cost 50,000 points in the stopped millisecond.
tran 20n 1342.1u 0 1u
let cmout = (v(outp) + v(outn))/2 - v(vcm)
let cmsum = (v(sum_p) + v(sum_n))/2 - v(vcm)

* One period ending 250.9 us after the ramp, and the last period of the stopped clock.
* The output common mode settles with a time constant near 23 us once the loops lock,
* about 80 us into the run, so it has reached its value at 1 ms by then.
meas tran started_out avg cmout from=260.9375u to=270.9375u
meas tran started_sum avg cmsum from=260.9375u to=270.9375u
meas tran stopped_out avg cmout from=1332u to=1342u
meas tran stopped_sum avg cmsum from=1332u to=1342u
echo "started_out = $&started_out"
echo "started_sum = $&started_sum"
echo "stopped_out = $&stopped_out"
echo "stopped_sum = $&stopped_sum"

* step response of the output common mode
meas tran step_base avg cmout from=270.9375u to=280.9375u
meas tran step_peak max cmout from=280.9375u to=310.9375u
let step_level = step_peak - 0.02*(step_peak - step_base)
meas tran step_peak_time when cmout=$&step_level fall=1 td=280.9375u
meas tran step_final avg cmout from=300.9375u to=310.9375u
meas tran step_trough min cmout from=$&step_peak_time to=310.9375u
meas tran step_low min cmout from=280.9375u to=310.9375u
meas tran step_low_time min_at cmout from=280.9375u to=310.9375u
meas tran step_crest max cmout from=$&step_low_time to=310.9375u
echo "step_base = $&step_base"
echo "step_peak = $&step_peak"
echo "step_final = $&step_final"
echo "step_trough = $&step_trough"
echo "step_low = $&step_low"
echo "step_crest = $&step_crest"
.endc
.end
