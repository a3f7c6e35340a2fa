# ORFS POST_DETAIL_ROUTE hook (allcells; FILL_CELLS is empty for this block):
# fill every free site with our cells -- decap, fill_2, fill_1 by
# filler_placement -- then swap every second decap (database order) for a
# fill_4 at the same place, so that the block holds decap and every fill.
# (A second filler_placement cannot follow a first: it does not see the
# first one's CORE SPACER instances as occupied.)
# library prefix: fustr_hd (2.72 um row) or FUSTR_PREFIX (fustr_hs, 2.38 um row)
set p [expr {[info exists ::env(FUSTR_PREFIX)] ? $::env(FUSTR_PREFIX) : "fustr_hd"}]
filler_placement -prefix FILL_ [list ${p}__decap ${p}__fill_2 ${p}__fill_1]
set block [ord::get_db_block]
set f4 [[ord::get_db] findMaster ${p}__fill_4]
set i 0
set swap {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "${p}__decap"} {
    if {$i % 2} { lappend swap $inst }
    incr i
  }
}
foreach inst $swap {
  set name [$inst getName]
  set loc [$inst getLocation]
  set orient [$inst getOrient]
  odb::dbInst_destroy $inst
  set new [odb::dbInst_create $block $f4 "${name}_f4"]
  $new setOrient $orient
  $new setLocation [lindex $loc 0] [lindex $loc 1]
  $new setPlacementStatus PLACED
}
global_connect
check_placement
puts "fustr: [expr {$i - [llength $swap]}] decaps, [llength $swap] fill_4 in their place"
