// Inverting 2:1 multiplexers and or-and-invert terms with two active-low inputs, so that ABC can
// pick mux2i_1 and o2bb2ai_2: a small select-and-qualify block; test design of the Yosys/ABC
// sign-off (the report lists the cells used).
module mux_oai (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       sel,
  input  wire [3:0] en_n,
  input  wire [3:0] ok_n,
  input  wire [3:0] c,
  input  wire [3:0] d,
  output wire [3:0] ym,
  output wire [3:0] yo
);
  // ym[k] = !(sel ? b[k] : a[k]): an inverting 2:1 mux per bit
  assign ym = ~(sel ? b : a);
  // yo[k] = !((!en_n[k] | !ok_n[k]) & (c[k] | d[k])): or of two active-low inputs, or of two
  // active-high inputs, and-invert
  assign yo = ~((~en_n | ~ok_n) & (c | d));
endmodule
