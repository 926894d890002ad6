# Phase path held as drawn in the RTL
# Its cells set the dead time and the skew between each phase and its complement, so the flow
# must not resize, buffer or remove them, nor buffer the nets they drive.
set phase_cells [get_cells {select_mux *_inverter dead_time* *_late_again *_gate input_* output_*}]
if {[llength $phase_cells] != 23} {
  error "expected the 23 cells of the phase path, found [llength $phase_cells]"
}
set_dont_touch $phase_cells
foreach cell $phase_cells {
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}
