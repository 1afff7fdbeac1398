# Slack of the routed control at one corner, with a 5% derate

set platform $::env(PLATFORM_DIR)
set corner $::env(TIMING_CORNER)
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# Load the corner and the routed design
read_liberty [dict get $libraries $corner]
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FRACTIA_ROOT)/flow/constraint.sdc
source $platform/setRC.tcl
estimate_parasitics -global_routing
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "corner $corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "corner $corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
