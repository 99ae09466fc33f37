# Final timing of one corner, in a session of its own

set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Write the worst slack, units, clock and worst paths
set path $::env(REPORTS_DIR)/6_finish_$corner.rpt
puts "Writing $path"
set out [open $path w]
puts $out "corner $corner"
puts $out "worst setup slack [format %.2f [sta::worst_slack -max]]"
puts $out "worst hold slack [format %.2f [sta::worst_slack -min]]"
close $out
# Give the units, since report_units takes no redirection
sta::redirect_file_append_begin $path
report_units
sta::redirect_file_end
report_clock_properties >> $path
report_checks -path_delay max -format full_clock_expanded -digits 2 >> $path
report_checks -path_delay min -format full_clock_expanded -digits 2 >> $path
