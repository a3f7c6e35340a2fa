# ORFS PRE_CTS hook: CLK is distributed by the netlist's own kit clock buffer
# (blocks/<block>/<block>.v); clock_tree_synthesis must not rebuild that net.
# The clock is removed from the flow's working constraints only: the block's
# timing is reported from blocks/<block>/constraint.sdc by fustr.blocks.
delete_clock -all
puts "fustr: clocks removed before CTS (netlist keeps its own CLK buffer)"
