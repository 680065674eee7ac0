// A small mixed combinational design: a 2:1 mux, an AND-OR term, an equality compare
// and an inverted output; test design of the Yosys/ABC sign-off.
module mixed (
  input  wire [2:0] a,
  input  wire [2:0] b,
  input  wire       sel,
  input  wire       en,
  output wire [2:0] y,
  output wire       eq,
  output wire       z,
  output wire       nz
);
  assign y  = sel ? a : b;
  assign eq = (a == b);
  assign z  = (a[0] & b[1]) | (en & ~a[2]);
  assign nz = ~(z | (a[1] ^ b[2]));
endmodule
