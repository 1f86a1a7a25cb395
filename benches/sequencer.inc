* sequencer logic through Icarus
* Icarus runs once per ngspice process, and a second analysis in the same deck
* hangs. A deck that includes this file runs exactly one analysis (op or tran).

.subckt sequencer_drive clk rst_n pd test_en test_phase1 test_phase0 sx sy so p1 p2

* input thresholds
ainputs [clk rst_n pd test_en test_phase1 test_phase0] [clk_d rst_n_d pd_d test_en_d test_phase1_d test_phase0_d] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
alogic [clk_d rst_n_d pd_d test_en_d test_phase1_d test_phase0_d] [sx_q sy_q so_q p1_q p2_q] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* d_cosim holds every output low until Icarus first runs, after the operating
* point, and Icarus sees a reset or power-down that is asserted from time zero
* only at the next rising clock edge, which a stopped clock never gives. While
* rst_n is low or pd is high these gates give the reset levels, so a deck
* starts in reset or power-down and holds it with the clock running or stopped.
asx [sx_q ~rst_n_d pd_d] sx_d sequencer_set
asy [sy_q ~rst_n_d pd_d] sy_d sequencer_set
aso [so_q ~rst_n_d pd_d] so_d sequencer_set
ap1 [p1_q rst_n_d ~pd_d] p1_d sequencer_clear
ap2 [p2_q rst_n_d ~pd_d] p2_d sequencer_clear
.model sequencer_set d_or rise_delay=0.1n fall_delay=0.1n
.model sequencer_clear d_and rise_delay=0.1n fall_delay=0.1n

* output levels
aoutputs [sx_d sy_d so_d p1_d p2_d] [sx sy so p1 p2] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sequencer_drive
