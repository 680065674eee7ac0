// And-or-invert and three-input nor terms, so that ABC can pick a21oi_1 and nor3_2: a small
// priority-flag block; test design of the Yosys/ABC sign-off (the report lists the cells used).
module aoi_nor (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire [3:0] c,
  output wire [3:0] y,
  output wire       none,
  output wire       any_low
);
  // y[k] = !((a[k] & b[k]) | c[k]): an and-or-invert per bit
  assign y = ~((a & b) | c);
  // none = no bit of a, b or c set in position 0: a three-input nor
  assign none = ~(a[0] | b[0] | c[0]);
  // any_low = !(a[3] | b[3] | c[3]) with an and-or-invert in front
  assign any_low = ~(y[1] | y[2] | c[3]);
endmodule
