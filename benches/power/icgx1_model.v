// -----------------------------------------------------------------------------
// icgx1_model.v   functional model of the kit's ICGx1 clock gate
// -----------------------------------------------------------------------------

// Yosys skips ICGx1 when it reads the Liberty functions, because the cell's
// latch has no function on its IQ output, so the gate-level run reads this.
module ICGx1_ASAP7_75t_L (CLK, ENA, SE, GCLK);
  input  CLK;
  input  ENA;
  input  SE;
  output GCLK;

  reg enable_latched;

  // Transparent while CLK is low
  always @(*)
    if (!CLK)
      enable_latched = ENA | SE;

  assign GCLK = CLK & enable_latched;

endmodule
