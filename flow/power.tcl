read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# activity of every pin from the gate-level run in power-down
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

report_power
report_power -instances [get_cells *]

# clk is charged by its driver outside the block, so its own switching is in no group above
report_net -digits 4 clk
report_power -format json -digits 4 > $::env(FLOW_POWER)
