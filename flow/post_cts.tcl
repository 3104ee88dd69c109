# Clocks are deleted before the constraints are read again, because fb_clk
# and fb_lock are otherwise timed against each other despite their group.
delete_clock [all_clocks]
set ::clock_tree_built 1
source $::env(AURTX_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
