// allcells_hs: every logic cell of the hd238 row once (our cells only); tap/fill/decap placed by the flow.
// Written by python3 -m fustr.blocks.netlist.
module allcells_hs (A, CLK, Y);
  input [48:0] A;
  input CLK;
  output [7:0] Y;
  wire clk_d;
  wire tie_hi;
  wire tie_lo;
  fustr_hs__tielo tielo (.LO(tie_lo));
  fustr_hs__tiehi tiehi (.HI(tie_hi));
  fustr_hs__buf_2 buf_2 (.A(CLK), .X(clk_d));
  fustr_hs__dom_or4_1 dom_or4_1 (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(tie_lo), .CLK(clk_d), .X(Y[0]));
  fustr_hs__dom_or8_1 dom_or8_1 (.A0(A[3]), .A1(A[4]), .A2(A[5]), .A3(A[6]), .A4(A[7]), .A5(A[8]), .A6(A[9]), .A7(tie_lo), .CLK(clk_d), .X(Y[1]));
  fustr_hs__dom_or16_1 dom_or16_1 (.A0(A[10]), .A1(A[11]), .A2(A[12]), .A3(A[13]), .A4(A[14]), .A5(A[15]), .A6(A[16]), .A7(A[17]), .A8(A[18]), .A9(A[19]), .A10(A[20]), .A11(A[21]), .A12(A[22]), .A13(A[23]), .A14(A[24]), .A15(tie_lo), .CLK(clk_d), .X(Y[2]));
  fustr_hs__domkc_or8_1 domkc_or8_1 (.A0(A[25]), .A1(A[26]), .A2(A[27]), .A3(A[28]), .A4(A[29]), .A5(A[30]), .A6(A[31]), .A7(tie_lo), .CLK(clk_d), .X(Y[3]));
  fustr_hs__domkc_or16_1 domkc_or16_1 (.A0(A[32]), .A1(A[33]), .A2(A[34]), .A3(A[35]), .A4(A[36]), .A5(A[37]), .A6(A[38]), .A7(A[39]), .A8(A[40]), .A9(A[41]), .A10(A[42]), .A11(A[43]), .A12(A[44]), .A13(A[45]), .A14(A[46]), .A15(tie_lo), .CLK(clk_d), .X(Y[4]));
  fustr_hs__inv_1 inv_1 (.A(tie_hi), .Y(Y[5]));
  fustr_hs__inv_4 inv_4 (.A(A[47]), .Y(Y[6]));
  fustr_hs__clkinv_2 clkinv_2 (.A(A[48]), .Y(Y[7]));
endmodule
