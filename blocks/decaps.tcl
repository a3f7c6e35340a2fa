# ORFS PRE_FILLCELL hook (allcells): our decap in half of the free gaps of at
# least 4 sites (every other one, in database order); the flow's
# filler_placement (FILL_CELLS) then fills everything left.
filler_placement -prefix DECAP_ fustr_hd__decap
set i 0
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match DECAP_* [$inst getName]]} {
    if {$i % 2} { odb::dbInst_destroy $inst } else { incr kept }
    incr i
  }
}
global_connect
puts "fustr: $kept decaps placed"
