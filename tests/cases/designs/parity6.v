// Parity of six inputs: test design of the Yosys/ABC sign-off (tests/test_signoff.py).
module parity6 (
  input  wire [5:0] d,
  output wire       p
);
  assign p = ^d;
endmodule
