// -----------------------------------------------------------------------------
// lubin_clock_gate.sv   latch-based clock gate of one register group
// -----------------------------------------------------------------------------

// Simulation view. Synthesis reads rtl/asap7_clock_gate.v in its place, which
// puts the kit's ICGx1 cell here with the same latch and gate.
module lubin_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // Transparent while clk is low, so the enable settles a whole low phase
  // ahead of the edge it passes and cannot cut a high phase short.
  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
