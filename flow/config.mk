# wespa_logic on the kit's OpenROAD flow for asap7

export PLATFORM = asap7
export DESIGN_NAME = wespa_logic
export DESIGN_NICKNAME = wespa_logic

# Read every RTL file, so that a new module joins the flow by itself
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/wespa_logic.sdc

# Map adders as plain logic, which synthesis can restructure
# The kit's adder map builds every adder as a ripple of half and full adder cells that abc cannot reshape.
export ADDER_MAP_FILE =

# Keep the registers without reset on the kit's DFFHQNx1, the capture cell that the lane measures
# Synthesis picked DFFHQx4 for them, and repair may size a flop up. The platform sets DONT_USE_CELLS after
# this file, so its own list is repeated here under override.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4* DFFHQNx2* DFFHQNx3*

# Synthesise at the slow corner, repair and report at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# Pad each cell by one site on both sides
# Cells that abut give the router many pin patterns to access, which took it 39 s in global and 33 s in
# detailed routing. The padding needs the higher density to fit.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY = 0.70

# Repair once the tree is built, with the SoC's port budgets following it
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# Report each corner alone after the final step
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_reports.tcl

# Use LVT cells alone
# RVT missed setup on the one-cycle paths into the 1 GHz part, and RVT with LVT for repair reads twice the
# Liberty files in every step.
export ASAP7_USE_VT = LVT

# Leave out the flow's own metrics and IR drop reports, which no figure reads
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Run on four threads
export NUM_CORES = 4
