# Supply pins of held cells
# global_connect skips an instance marked do-not-touch, which left the phase path's cells
# without VPWR and VGND in the netlist. We free them while the grid's rules connect them.
set held {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    lappend held $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $held {
  $inst setDoNotTouch 1
}
