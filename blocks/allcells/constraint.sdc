# allcells: one clock on CLK (domino precharge at CLK=0, evaluate at CLK=1).
# Read twice: by ORFS for P&R, where our cells have the interim P&R Liberty (no timing
# arcs: the constraints only drive CTS/repair), and by the timing sign-off
# (fustr.blocks.sta: OpenSTA on the routed netlist and SPEF) with the characterised
# Liberty of fustr/char (views/<row>/lib) at tt, ss and ff.
create_clock -name clk -period 5.0 [get_ports CLK]
# Domino data inputs: launched at the CLK rising edge.  A domino input may rise during
# evaluate (the gate then discharges, X rises: the data->X arc); a fall after the cell's
# hold time (hold_rising, checked against this launch) is harmless.
# Static-cell inputs (inv, clkinv, buf) are launched there too.  VBK (keeper bias of
# domkb_or8_1) is a static bias, not a timed signal.
set_input_delay 0.5 -clock clk [get_ports {A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] A[8] A[9] \
    A[10] A[11] A[12] A[13] A[14] A[15] A[16] A[17] A[18] A[19] \
    A[20] A[21] A[22] A[23] A[24] A[25] A[26] A[27] A[28] A[29] \
    A[30] A[31] A[32] A[33] A[34] A[35] A[36] A[37] A[38] A[39] \
    A[40] A[41] A[42] A[43] A[44] A[45] A[46] A[47] A[48] A[49] \
    A[50] A[51] A[52] A[53] A[74] A[75] A[76] A[77]}]
# DCVS data inputs (dual rail, A/A_N ...): launched at the CLK FALLING edge, i.e. they
# change during precharge.  A DCVS input must not change while CLK is high (setup_rising
# before evaluate, hold_falling to its end), and OpenSTA (3.1.0) compares a hold_falling
# check with the PREVIOUS falling edge: it cannot see a change launched by the rising
# edge.  Ports: those driving a dcvs_* data pin (fustr.blocks.netlist.data_ports).
set_input_delay 0.5 -clock clk -clock_fall [get_ports {A[54] A[55] A[56] A[57] A[58] A[59] A[60] A[61] A[62] A[63] \
    A[64] A[65] A[66] A[67] A[68] A[69] A[70] A[71] A[72] A[73]}]
set_output_delay 0.5 -clock clk [get_ports Y*]
