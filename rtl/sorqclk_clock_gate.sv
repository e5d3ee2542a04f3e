// Monitor clock gate on the kit's integrated clock gate cell.
module sorqclk_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  // The cell's latch and AND are placed and timed as one, so synthesis and the clock tree can't
  // separate them. Its latch has no reset and takes enable while clk is low, so gated is low from
  // the first fall of clk after enable's reset.
  sg13g2_lgcp_1 integrated_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );

endmodule
