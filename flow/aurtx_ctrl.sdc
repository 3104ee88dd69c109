current_design aurtx_ctrl

set ref_period 20.0

# The vco bench reads band 0 at ff with vctrl at the supply at 2.13 GHz, and
# the smallest N is 12, so fb_clk is timed at 5.6 ns (178.6 MHz).
set fb_period 5.6

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set fb_clocks [get_clocks fb_clk]

# In lock fb_clk runs at 50 MHz with its rising edge on that of ref_clk, so
# fb_lock, a second clock on the port, times the crossings launched on a
# falling edge as half-cycle paths. It is created once the tree is built,
# because the tree builder stops on two clocks at one port (CTS-0114).
if {$tree_built} {
  create_clock -name fb_lock -period $ref_period -add [get_ports fb_clk]
  set fb_clocks [get_clocks {fb_clk fb_lock}]

  # fb_clk and fb_lock are two rates of one port
  set_clock_groups -name fb_rates -physically_exclusive -group fb_clk -group fb_lock

  # The reference monitor's Gray count of reference edges is launched on the
  # falling edge of ref_clk and timed as a half-cycle path into fb_lock. The
  # only crossing from a rising ref_clk edge into the fb domain is pd, which
  # clears the monitor asynchronously and is released through the monitor's
  # own two-stage reset synchroniser on fb_clk, so it has no timing to meet.
  set_false_path -rise_from [get_clocks ref_clk] -to [get_clocks fb_lock]
  set_propagated_clock [all_clocks]
}

# the fastest fb_clk has no phase relation to ref_clk
set_clock_groups -name fb_unrelated -asynchronous -group ref_clk -group fb_clk

# port loads
# The largest band bit drives about 30 fF of switch gates in the ring, so
# every output carries 50 fF with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Once the tree is built, port delays count from the ref_clk register whose
# clock arrives nearest the mean of them all, because the host's registers sit
# on the same reference tree.
set reference {}
if {$tree_built} {
  sta::find_timing
  set arrivals {}
  foreach pin [all_registers -rise_clock ref_clk -clock_pins] {
    set vertex [lindex [$pin vertices] 0]
    lappend arrivals [list $pin [[sta::vertex_worst_arrival_path_rf $vertex rise max] arrival]]
  }
  set mean 0.0
  foreach arrival $arrivals {
    set mean [expr {$mean + [lindex $arrival 1] / [llength $arrivals]}]
  }
  set distances [lmap arrival $arrivals {
    list [lindex $arrival 0] [expr {abs([lindex $arrival 1] - $mean)}]
  }]
  set reference [list -reference_pin [lindex [lsort -real -index 1 $distances] 0 0]]
}

# register port and pins, 30 % of the reference period each way
set_input_delay -clock ref_clk -max 6.0 {*}$reference [get_ports {reg_write reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay -clock ref_clk -min 0.0 {*}$reference [get_ports {reg_write reg_addr[*] reg_wdata[*] rst_n}]
set_output_delay -clock ref_clk -max 6.0 {*}$reference [all_outputs]
set_output_delay -clock ref_clk -min 0.0 {*}$reference [all_outputs]

# rst_n is asserted asynchronously and released through the reset
# synchroniser of each domain
set_false_path -from [get_ports rst_n]

# clk_en, hold and lock combine lor from the fb domain, and lor is that
# domain's own register. The analog blocks take them as levels and synchronise
# clk_en on the ring clock.
set_false_path -from $fb_clocks -to [get_ports {clk_en hold lock lor}]
