// -----------------------------------------------------------------------------
// asap7_clock_gate.v   register-group clock gate onto the kit's ICG cell
// -----------------------------------------------------------------------------

// Read by synthesis in place of rtl/lubin_clock_gate.sv. SE, the scan
// enable, is tied low, so only ENA opens the gate.
module lubin_clock_gate (
  input  clk,
  input  enable,
  output gated_clk
);

  ICGx1_ASAP7_75t_L gate (
    .CLK  (clk),
    .ENA  (enable),
    .SE   (1'b0),
    .GCLK (gated_clk)
  );

endmodule
