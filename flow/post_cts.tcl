# Timing repair once the clock tree is built

# Read the constraints again, so that the SoC's ports count from the clock at their registers
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise what repair moved
repair_timing_helper
detailed_placement
check_placement -verbose
