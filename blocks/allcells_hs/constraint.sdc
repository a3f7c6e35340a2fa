# allcells_hs: one clock on CLK (domino precharge/evaluate).  With the interim Liberty
# (no timing arcs on fustr cells) this only drives CTS/repair, not sign-off.
create_clock -name clk -period 5.0 [get_ports CLK]
set_input_delay 0.5 -clock clk [get_ports A*]
set_output_delay 0.5 -clock clk [get_ports Y*]
# a defined slew limit on the design (1.5 ns, the sky130_fd_sc_hd default_max_transition): the
# interim Liberty of our cells carries none, and without any limit ORFS's report_metrics reads an
# undefined max_slew_check_limit (seen: -Inf -> Tcl domain error in 3_4_place_resized)
set_max_transition 1.5 [current_design]
