# ORFS PRE_CTS hook of the 2.38 um row blocks: as keep_clock_net.tcl (CLK is
# distributed by the netlist's own fustr_hs__buf_2; the flow's clocks are
# removed), and clock_tree_synthesis is not run at all: with no clock it would
# build nothing, but it still characterises the buffer list, which needs a
# max_capacitance that the interim P&R Liberty of our cells does not carry.
source [file join [file dirname [info script]] keep_clock_net.tcl]
rename clock_tree_synthesis fustr_clock_tree_synthesis_unused
proc clock_tree_synthesis {args} {
  puts "fustr: clock_tree_synthesis skipped (the netlist distributes CLK)"
}
