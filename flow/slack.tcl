# ----------------------------------------------------------------------------
# slack.tcl: routed slack of rx_config at slow and fast
# ----------------------------------------------------------------------------

set platform $::env(PLATFORM_DIR)
set results  $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db  $results/5_route.odb
read_sdc $results/5_route.sdc

# Wires from the routed shapes
source $platform/setRC.tcl
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

# Worst slack of each scene, in seconds from STA and printed in ns
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "setup_slack_$corner = [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
    puts "hold_slack_$corner = [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
