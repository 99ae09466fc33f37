# wespa_logic on the kit's OpenROAD flow for asap7

export PLATFORM = asap7
export DESIGN_NAME = wespa_logic
export DESIGN_NICKNAME = wespa_logic

# Read every RTL file, so that a new module joins the flow by itself
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/wespa_logic.sdc

# Synthesise at the slow corner, repair and report at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# Repair once the tree is built, with the SoC's port budgets following it
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# Report each corner alone after the final step
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_reports.tcl

# Use RVT cells, and LVT where repair needs them on a critical path
export ASAP7_USE_VT = RVT LVT

export NUM_CORES = 2
