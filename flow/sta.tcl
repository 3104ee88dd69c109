set sources [file dirname [file normalize [info script]]]
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design aurtx_ctrl
set ::clock_tree_built 1
source $sources/aurtx_ctrl.sdc
read_spef $results/6_final.spef

# 5 % derate, early and late, on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst path of each group
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/hold.rpt

# crossings in lock, one path for each endpoint
foreach {from to} {ref_clk fb_lock fb_lock ref_clk} {
  report_checks -path_delay max -from [get_clocks $from] -to [get_clocks $to] -group_path_count 1000 \
    -endpoint_path_count 1 -format full_clock -digits 4 >> $reports/crossings.rpt
}
