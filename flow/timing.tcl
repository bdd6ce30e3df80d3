set results $::env(RESULTS_DIR)
set libraries $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# derate again here, in case the flow's sdc dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the log
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
foreach corner {slow fast} {
    puts [format "setup_slack_ns_%s = %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts [format "hold_slack_ns_%s = %.4f" $corner [sta::worst_slack -min -scene $corner]]
}

set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cell_count = $cells"
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
