# ORFS PRE_FLOORPLAN hook: keep our structural netlist as written (no resizing,
# buffering, hold fixing or buffer removal), so that LVS compares the routed
# block with blocks/<block>/<block>.v plus the flow's physical cells only.
# The supply pins are connected first (the platform's pdn.tcl global_connect
# cannot connect pins of dont_touch instances).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_dont_touch [get_cells *]
set sig {}
foreach n [get_nets *] {
  if {[lsearch -exact {VDD VSS} [get_full_name $n]] < 0} { lappend sig $n }
}
set_dont_touch $sig
puts "fustr: dont_touch on [llength [get_cells *]] instances and [llength $sig] signal nets"
