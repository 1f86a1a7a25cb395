current_design sequencer

create_clock -name clk -period 625 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {test_en test_phase*}]
set outputs [get_ports {sx sy so p1 p2}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# gates of the exchange and CMFB input inverters and their wiring
set_load 0.02 $outputs

# test_en and test_phase are timed as outputs of control registers on clk
set_input_delay -clock clk -max 125 $inputs
set_input_delay -clock clk -min 1 $inputs

# The exchange drivers and the CMFB switches have no setup time of their own. An output delay
# of a fifth of the period keeps every phase edge early within its half cycle.
set_output_delay -clock clk -max 125 $outputs
set_output_delay -clock clk -min 0 $outputs

# rst_n and pd are asynchronous and released through reset_sync, so their paths keep a bound and no hold check
set resets [get_ports {rst_n pd}]
set_input_delay -clock clk 0 $resets
set_max_delay -ignore_clock_latency -from $resets 10
set_false_path -hold -from $resets
