set sources [file dirname [file normalize [info script]]]
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design aurtx_ctrl
source $sources/aurtx_ctrl.sdc
read_spef $results/6_final.spef

# both clocks at 50 MHz, as in lock
create_clock -name fb_clk -period $ref_period [get_ports fb_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1

report_power -digits 4 > $::env(FLOW_REPORTS)/power.rpt
