# Final timing of each corner alone, and the block's size

# Time each corner in a session that reads its Liberty alone
# In a session of both corners the fast corner's clock buffers came out up to 6 ps faster than with the
# fast Liberty alone, where the two corners' libraries differ in their arcs (STA-1111).
set timing_script [file join [file dirname [info script]] corner_timing.tcl]
foreach corner $::env(CORNERS) {
  set ::env(TIMING_CORNER) $corner
  puts "Timing corner $corner alone"
  set sessions($corner) [open "|$::env(OPENROAD_EXE) -no_init -threads 1 -exit $timing_script\
    >& $::env(LOG_DIR)/6_report_$corner.log" w]
}
# Wait for both sessions, which run side by side
# Closing the pipe raises an error when the session fails.
foreach corner $::env(CORNERS) {
  close $sessions($corner)
}

# Count the logic cells, leaving out fill, taps and end caps
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
set core [$block getCoreArea]
set path $::env(REPORTS_DIR)/6_finish_design.rpt
puts "Writing $path"
set out [open $path w]
puts $out "cells $cells"
puts $out "core width um [format %.3f [ord::dbu_to_microns [$core dx]]]"
puts $out "core height um [format %.3f [ord::dbu_to_microns [$core dy]]]"
close $out
