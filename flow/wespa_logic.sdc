# wespa_logic constraints, in ps and fF

current_design wespa_logic

# Clock from the slice's CMOS divider
create_clock -name clk_2g -period 500 [get_ports clk_2g]
set_clock_uncertainty -setup 10 [get_clocks clk_2g]
set_clock_uncertainty -hold 5 [get_clocks clk_2g]

# Derate every cell and net delay by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports, with the kit's BUFx2 of the threshold flavour that the flow reads
set_driving_cell -lib_cell [get_name [lindex [get_lib_cells BUFx2_ASAP7_75t_*] 0]] -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# Limit fanout, so that repair builds a tree for the enable, which loads every register of the 1 GHz part
set_max_fanout 20 [current_design]

# Take d2g as the slice's CMOS 1:2 stages hand it over
# They launch it from clk_2g ahead of this block's clock tree, so its budget counts from the clk_2g port.
# Its bits change 272 to 313 ps after the rising clk_2g edge on the schematic, rounded out here.
set_input_delay -max 330 -clock clk_2g [get_ports {d2g[*]}]
set_input_delay -min 250 -clock clk_2g [get_ports {d2g[*]}]

# Budget the codes to the slice a fifth of the period from the clk_2g port
set slice_outputs [get_ports {ctle_code[*] thr_code0[*] thr_code1[*] thr_code2[*]}]
set_output_delay -max 100 -clock clk_2g $slice_outputs
set_output_delay -min 0 -clock clk_2g $slice_outputs

# Budget the SoC's ports a fifth of the period from the clock at their registers
# The SoC's clock is balanced with this block's tree, so once the tree is built (POST_CTS_TCL sets
# clock_tree_built and reads this file again) each group counts from the clock pin of one of its registers.
proc register_clock {ports direction} {
  if {!([info exists ::clock_tree_built] && $::clock_tree_built)} {
    return [list -clock clk_2g]
  }
  set port [lindex [get_ports $ports] 0]
  if {$direction eq "in"} {
    set ends [get_fanout -from $port -endpoints_only -flat]
  } else {
    set ends [get_fanin -to $port -startpoints_only -flat]
  }
  # Take the first register found, by its clock pin, which the kit's registers name CLK
  foreach pin $ends {
    set clock [get_pins -quiet [get_full_name [get_cells -of_objects $pin]]/CLK]
    if {[llength $clock] == 1} {
      return [list -clock clk_2g -reference_pin $clock]
    }
  }
  error "no register behind [get_full_name $port]"
}

# Propagate the clock again once the tree is built, since create_clock above left it ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_2g]
}

# Time the register port and the word
set register_inputs {reg_addr[*] reg_wdata[*] reg_write reg_read}
set_input_delay -max 100 {*}[register_clock $register_inputs in] [get_ports $register_inputs]
set_input_delay -min 0 {*}[register_clock $register_inputs in] [get_ports $register_inputs]

set soc_outputs {word[*] word_valid ready fail reg_rdata[*]}
set_output_delay -max 100 {*}[register_clock $soc_outputs out] [get_ports $soc_outputs]
set_output_delay -min 0 {*}[register_clock $soc_outputs out] [get_ports $soc_outputs]

# Give the 1 GHz part two cycles
# Every register of these four instances loads only when enable is high, on every other clk_2g edge, so a
# path between two of them has two cycles to settle. The hold companion keeps hold at the launch edge,
# since the register one cycle later does not load. Paths to or from any other register keep one cycle.
set enabled_instances {u_prbs7_check u_threshold_search u_ctle_search u_bringup}
set enabled_registers {}
foreach register [all_registers -cells] {
  set name [get_full_name $register]
  foreach instance $enabled_instances {
    if {[string match "$instance.*" $name]} {
      lappend enabled_registers $register
      break
    }
  }
}
if {![llength $enabled_registers]} {
  error "no register of $enabled_instances found for the multicycle"
}
puts "Multicycle of two on the paths among [llength $enabled_registers] registers of $enabled_instances"
set_multicycle_path 2 -setup -from $enabled_registers -to $enabled_registers
set_multicycle_path 1 -hold -from $enabled_registers -to $enabled_registers

# Leave rst_n untimed
# It clears the synchroniser at once, and its release reaches the logic through the synchroniser's two stages.
set_false_path -from [get_ports rst_n]
