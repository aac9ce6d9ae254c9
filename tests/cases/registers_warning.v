// ---------------------------------------------------------------------------
//  registers_warning.v     register design that makes Yosys warn
// ---------------------------------------------------------------------------

// A one-bit net on a two-bit port makes Yosys warn that it resizes the port.
module stage_pair (clk, d, q);
  input        clk;
  input  [1:0] d;
  output       q;

  reg q;

  always @(posedge clk) q <= d[0];
endmodule

module registers (clk, d, q);
  input  clk;
  input  d;
  output q;

  stage_pair first (.clk(clk), .d(d), .q(q));
endmodule
