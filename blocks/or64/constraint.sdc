# or64: one clock on CLK (domino precharge/evaluate).  With the interim Liberty
# (no timing arcs on fustr cells) this only drives CTS/repair, not sign-off.
create_clock -name clk -period 5.0 [get_ports CLK]
set_input_delay 0.5 -clock clk [get_ports A*]
set_output_delay 0.5 -clock clk [get_ports X]
