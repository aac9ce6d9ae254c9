// ---------------------------------------------------------------------------
//  registers.v             four-stage shift register on one clock
// ---------------------------------------------------------------------------

module registers (clk, d, invert, q);
  input  clk;
  input  d;
  input  invert;
  output q;

  reg [3:0] stage;

  // An exclusive-or between the second and third stages gives the kit's
  // logic cells a part; an AND there would turn into a synchronous reset.
  always @(posedge clk) begin
    stage[0] <= d;
    stage[1] <= stage[0];
    stage[2] <= stage[1] ^ invert;
    stage[3] <= stage[2];
  end

  assign q = stage[3];
endmodule
