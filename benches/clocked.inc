* The sequencer on a 1.6 MHz clock, with reset released at 2 us. Phase 0
* starts at 2.8125 us and again every 10 us after that.
.include $ROOT/benches/sequencer.inc
vclk clk 0 pulse(0 {vdd} 312n 1n 1n 311.5n 625n)
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
* test mode off unless a deck sets these after the include
.param test_enable=0 frozen_phase=0
vten test_en 0 {test_enable*vdd}
vtp1 test_phase1 0 {floor(frozen_phase/2)*vdd}
vtp0 test_phase0 0 {(frozen_phase - 2*floor(frozen_phase/2))*vdd}
xseq clk rst_n pd test_en test_phase1 test_phase0 sx sy so p1 p2 sequencer_drive
