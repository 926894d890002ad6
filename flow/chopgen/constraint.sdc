# Phase generator constraints, in ns and pF
current_design chopgen

set period 500.0
set port_share 0.2
set inputs [get_ports {RST_N CHOP_EN PHASE}]

create_clock -name clk -period $period [get_ports CLK]

# Divided clocks
# Synthesis clocks each ripple stage straight from the Q pin before it, and a generated clock on a
# register's own output is known to crash the tree builder. We create them on the clock pins they
# reach instead, and only once the tree is built (post_cts.tcl and the routed timing set
# clock_tree_built). divider[1] rises on CLK edge 2 and falls on edge 4, and each stage toggles on
# the falling edge of the one before.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name divided -source [get_ports CLK] -edges {3 7 11} \
    [get_pins {count[0]$_DFF_NN0_/CLK_N}]
  set master divided
  set master_pin {count[0]$_DFF_NN0_/CLK_N}
  foreach stage {1 2 3 4} {
    set pin "count\[$stage\]\$_DFF_NN0_/CLK_N"
    create_generated_clock -name count$stage -source [get_pins $master_pin] -master_clock $master \
      -edges {2 4 6} [get_pins $pin]
    set master count$stage
    set master_pin $pin
  }
  create_generated_clock -name bypass -source [get_pins $master_pin] -master_clock $master \
    -edges {2 4 6} [get_pins {BYPASS_N$_DFF_NN0_/CLK_N}]
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Ports
# The loads are the top level's 20 fF wire estimate and the switch gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports CLK] $inputs]
set_load 0.03 [all_outputs]
set_input_delay -max [expr {$period * $port_share}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {$period * $port_share}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# RST_N is released asynchronously, so removal at the registers is left out. No ripple stage
# sees a clock edge until three CLK periods after the release, and the Johnson counter has no
# state outside its cycle, so a divider flop that leaves reset one edge late only delays the count.
set_false_path -hold -from [get_ports RST_N] -to [get_pins -of_objects [all_registers] -filter "lib_pin_name == RESET_B"]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
