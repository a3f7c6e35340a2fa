// or64_hs: X = |A[63:0] on the 2.38 um row -- four fustr_hs__dom_or16_1 (domino) merged by a
// domino fustr_hs__dom_or4_1 on the same CLK (monotonic merge: the dom_or16 outputs only rise in
// evaluation); CLK -> fustr_hs__buf_2 -> the five domino CLK pins. Our hd238 cells only.
// Written by python3 -m fustr.blocks.netlist (structural, no synthesis).
module or64_hs (A, CLK, X);
  input [63:0] A;
  input CLK;
  output X;
  wire clk_d;
  wire d0;
  wire d1;
  wire d2;
  wire d3;
  fustr_hs__buf_2 clkbuf (.A(CLK), .X(clk_d));
  fustr_hs__dom_or16_1 dom0 (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]), .A4(A[4]), .A5(A[5]), .A6(A[6]), .A7(A[7]), .A8(A[8]), .A9(A[9]), .A10(A[10]), .A11(A[11]), .A12(A[12]), .A13(A[13]), .A14(A[14]), .A15(A[15]), .CLK(clk_d), .X(d0));
  fustr_hs__dom_or16_1 dom1 (.A0(A[16]), .A1(A[17]), .A2(A[18]), .A3(A[19]), .A4(A[20]), .A5(A[21]), .A6(A[22]), .A7(A[23]), .A8(A[24]), .A9(A[25]), .A10(A[26]), .A11(A[27]), .A12(A[28]), .A13(A[29]), .A14(A[30]), .A15(A[31]), .CLK(clk_d), .X(d1));
  fustr_hs__dom_or16_1 dom2 (.A0(A[32]), .A1(A[33]), .A2(A[34]), .A3(A[35]), .A4(A[36]), .A5(A[37]), .A6(A[38]), .A7(A[39]), .A8(A[40]), .A9(A[41]), .A10(A[42]), .A11(A[43]), .A12(A[44]), .A13(A[45]), .A14(A[46]), .A15(A[47]), .CLK(clk_d), .X(d2));
  fustr_hs__dom_or16_1 dom3 (.A0(A[48]), .A1(A[49]), .A2(A[50]), .A3(A[51]), .A4(A[52]), .A5(A[53]), .A6(A[54]), .A7(A[55]), .A8(A[56]), .A9(A[57]), .A10(A[58]), .A11(A[59]), .A12(A[60]), .A13(A[61]), .A14(A[62]), .A15(A[63]), .CLK(clk_d), .X(d3));
  fustr_hs__dom_or4_1 merge (.A0(d0), .A1(d1), .A2(d2), .A3(d3), .CLK(clk_d), .X(X));
endmodule
