// ---------------------------------------------------------------------------
//  registers_reset.v       flip-flop with an asynchronous reset
// ---------------------------------------------------------------------------

// No Zevar cell has a reset pin, so this register maps onto none.
module registers (clk, reset_n, d, q);
  input  clk;
  input  reset_n;
  input  d;
  output q;

  reg q;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) q <= 1'b0;
    else          q <= d;
endmodule
