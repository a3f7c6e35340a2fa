# ORFS PRE_GLOBAL_ROUTE hook: release the nets (instances stay dont_touch) so
# that antenna repair may add sky130_fd_sc_hd__diode_2 cells; incremental
# repair is skipped (SKIP_INCREMENTAL_REPAIR=1), so nothing else changes them.
unset_dont_touch [get_nets *]
puts "fustr: nets released for antenna diodes"
