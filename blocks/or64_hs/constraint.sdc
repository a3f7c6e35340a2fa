# or64_hs: one clock on CLK (domino precharge at CLK=0, evaluate at CLK=1).
# Read twice: by ORFS for P&R, where our cells have the interim P&R Liberty (no timing
# arcs: the constraints only drive CTS/repair), and by the timing sign-off
# (fustr.blocks.sta: OpenSTA on the routed netlist and SPEF) with the characterised
# Liberty of fustr/char (views/<row>/lib) at tt, ss and ff.
create_clock -name clk -period 5.0 [get_ports CLK]
# Domino data inputs: launched at the CLK rising edge.  A domino input may rise during
# evaluate (the gate then discharges, X rises: the data->X arc); a fall after the cell's
# hold time (hold_rising, checked against this launch) is harmless.
# No DCVS cell in this block: every A input (domino, and any static-cell input) is
# launched at the rising edge.
set_input_delay 0.5 -clock clk [get_ports A*]
set_output_delay 0.5 -clock clk [get_ports X]
# a defined slew limit on the design (1.5 ns, the sky130_fd_sc_hd default_max_transition): the
# interim P&R Liberty of our cells carries none, and without any limit ORFS's report_metrics reads
# an undefined max_slew_check_limit (seen: -Inf -> Tcl domain error in 3_4_place_resized)
set_max_transition 1.5 [current_design]
