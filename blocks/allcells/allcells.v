// allcells: every logic cell of lef/fustr_hd.lef once; tap/fill/decap placed by the flow.
// Written by python3 -m fustr.blocks.netlist from the committed LEF's cell list.
module allcells (A, CLK, VBK, Y);
  input [77:0] A;
  input CLK;
  input VBK;
  output [18:0] Y;
  wire clk_d;
  wire tie_hi;
  wire tie_lo;
  fustr_hd__tielo tielo (.LO(tie_lo));
  fustr_hd__tiehi tiehi (.HI(tie_hi));
  sky130_fd_sc_hd__clkbuf_2 clkbuf (.A(CLK), .X(clk_d));
  fustr_hd__dom_or4_1 dom_or4_1 (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(tie_lo), .CLK(clk_d), .X(Y[0]));
  fustr_hd__dom_or8_1 dom_or8_1 (.A0(A[3]), .A1(A[4]), .A2(A[5]), .A3(A[6]), .A4(A[7]), .A5(A[8]), .A6(A[9]), .A7(tie_lo), .CLK(clk_d), .X(Y[1]));
  fustr_hd__dom_or16_1 dom_or16_1 (.A0(A[10]), .A1(A[11]), .A2(A[12]), .A3(A[13]), .A4(A[14]), .A5(A[15]), .A6(A[16]), .A7(A[17]), .A8(A[18]), .A9(A[19]), .A10(A[20]), .A11(A[21]), .A12(A[22]), .A13(A[23]), .A14(A[24]), .A15(tie_lo), .CLK(clk_d), .X(Y[2]));
  fustr_hd__domkc_or8_1 domkc_or8_1 (.A0(A[25]), .A1(A[26]), .A2(A[27]), .A3(A[28]), .A4(A[29]), .A5(A[30]), .A6(A[31]), .A7(tie_lo), .CLK(clk_d), .X(Y[3]));
  fustr_hd__domkc_or16_1 domkc_or16_1 (.A0(A[32]), .A1(A[33]), .A2(A[34]), .A3(A[35]), .A4(A[36]), .A5(A[37]), .A6(A[38]), .A7(A[39]), .A8(A[40]), .A9(A[41]), .A10(A[42]), .A11(A[43]), .A12(A[44]), .A13(A[45]), .A14(A[46]), .A15(tie_lo), .CLK(clk_d), .X(Y[4]));
  fustr_hd__domkb_or8_1 domkb_or8_1 (.A0(A[47]), .A1(A[48]), .A2(A[49]), .A3(A[50]), .A4(A[51]), .A5(A[52]), .A6(A[53]), .A7(tie_lo), .CLK(clk_d), .X(Y[5]), .VBK(VBK));
  fustr_hd__dcvs_and2_1 dcvs_and2_1 (.A(A[54]), .A_N(A[55]), .B(A[56]), .B_N(A[57]), .CLK(clk_d), .X(Y[6]), .X_N(Y[7]));
  fustr_hd__dcvs_xor2_1 dcvs_xor2_1 (.A(A[58]), .A_N(A[59]), .B(A[60]), .B_N(A[61]), .CLK(clk_d), .X(Y[8]), .X_N(Y[9]));
  fustr_hd__dcvs_xor3_1 dcvs_xor3_1 (.A(A[62]), .A_N(A[63]), .B(A[64]), .B_N(A[65]), .C(A[66]), .C_N(A[67]), .CLK(clk_d), .X(Y[10]), .X_N(Y[11]));
  fustr_hd__dcvs_mux2_1 dcvs_mux2_1 (.A0(A[68]), .A0_N(A[69]), .A1(A[70]), .A1_N(A[71]), .S(A[72]), .S_N(A[73]), .CLK(clk_d), .X(Y[12]), .X_N(Y[13]));
  fustr_hd__inv_1 inv_1 (.A(A[74]), .Y(Y[14]));
  fustr_hd__inv_4 inv_4 (.A(A[75]), .Y(Y[15]));
  fustr_hd__clkinv_2 clkinv_2 (.A(A[76]), .Y(Y[16]));
  fustr_hd__buf_2 buf_2 (.A(A[77]), .X(Y[17]));
  sky130_fd_sc_hd__inv_1 kit_inv (.A(tie_hi), .Y(Y[18]));
endmodule
