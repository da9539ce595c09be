// Latch-based clock gate for registers that hold for long stretches.
module clock_gate (
    input  logic clk,
    input  logic rst_n,   // the gated registers' own reset
    input  logic enable,  // from the clk domain, settled before the rising edge
    output logic gated
);

  // The latch is open while clk is low, so an enable that changes while clk
  // is high can't cut or stretch the gated pulse.
  //
  // The clock also runs while rst_n is low. Verilator starts every flop at
  // zero and a reset held from time zero has no falling edge, so it only
  // acts at a clock edge.
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable || !rst_n;
  end

  assign gated = clk && enable_latched;

endmodule
