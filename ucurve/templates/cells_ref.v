// Reference logic of the sky130_fd_sc_hd cells that ucurve writes, from each cell's name
// (xor2: X = A ^ B, a21oi: Y = !((A1 & A2) | B1), ...), independent of any Liberty `function`.
// ucurve.signoff.yosys_map_equiv proves each Liberty cell equal to its module here, and the
// ABC-mapped netlist equal to the RTL with these modules as the cells.
// Ports as in the kit's Liberty; no power pins.

module sky130_fd_sc_hd__buf_1 (input A, output X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__inv_8 (input A, output Y);
  assign Y = ~A;
endmodule

module sky130_fd_sc_hd__nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule

module sky130_fd_sc_hd__xor2_1 (input A, input B, output X);
  assign X = A ^ B;
endmodule

module sky130_fd_sc_hd__a21oi_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule

module sky130_fd_sc_hd__nor3_2 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
endmodule

module sky130_fd_sc_hd__mux2i_1 (input A0, input A1, input S, output Y);
  assign Y = ~(S ? A1 : A0);
endmodule

module sky130_fd_sc_hd__o2bb2ai_2 (input A1_N, input A2_N, input B1, input B2, output Y);
  assign Y = ~((~A1_N | ~A2_N) & (B1 | B2));
endmodule
