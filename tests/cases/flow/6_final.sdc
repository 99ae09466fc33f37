###############################################################################
# Created by write_sdc
###############################################################################
current_design wespa_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_2g -period 500.0000 [get_ports {clk_2g}]
set_clock_uncertainty -setup 10.0000 clk_2g
set_clock_uncertainty -hold 5.0000 clk_2g
set_propagated_clock [get_clocks {clk_2g}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[2]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
