# CORNER
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

# CONSTRAINTS
# The SPEF is read again after the SDC, since a load set later is timed
# wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(DCO_SEARCH_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
check_setup -verbose

# REPORTS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "endpoints [llength [sta::endpoints]]"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "antenna_violations [check_antennas]"
