// -----------------------------------------------------------------------------
// lubin_ctrl_cosim.sv   d_cosim wrapper with one port each way
// -----------------------------------------------------------------------------

// Both vectors ascend, so the node order of the d_cosim instance is the
// bit index. The ngspice shim maps its first node to the leftmost bit.
/* verilator lint_off ASCRANGE */
module lubin_ctrl_cosim (
  input  logic [0:41] cosim_in,
  output logic [0:307] cosim_out
);
/* verilator lint_on ASCRANGE */

  localparam int NC = 18;

  logic [7:0]    word_rise;
  logic [7:0]    word_fall;
  logic [1:0]    dvfs_point;
  logic [3:0]    reg_addr;
  logic [15:0]   reg_wdata;
  logic [15:0]   reg_rdata;
  logic [NC-1:0] coarse;
  logic [6:0]    rise;
  logic [6:0]    fall;
  logic [126:0]  rise_t;
  logic [126:0]  fall_t;

  // ---------------------------------------------------------------------------
  // Input unpacking
  // ---------------------------------------------------------------------------

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      word_rise[k] = cosim_in[2 + k];
      word_fall[k] = cosim_in[10 + k];
    end
    for (int k = 0; k < 4; k++)
      reg_addr[k] = cosim_in[19 + k];
    for (int k = 0; k < 16; k++)
      reg_wdata[k] = cosim_in[23 + k];
    for (int k = 0; k < 2; k++)
      dvfs_point[k] = cosim_in[40 + k];
  end

  lubin_ctrl #(.NC(NC)) ctrl (
    .ctl_clk      (cosim_in[0]),
    .rst_n        (cosim_in[1]),
    .word_rise    (word_rise),
    .word_fall    (word_fall),
    .dvfs_point   (dvfs_point),
    .freeze       (cosim_in[39]),
    .reg_write    (cosim_in[18]),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .pol          (cosim_out[0]),
    .coarse       (coarse),
    .rise         (rise),
    .fall         (fall),
    .rise_t       (rise_t),
    .fall_t       (fall_t),
    .fall_enable  (cosim_out[33]),
    .tile_hold    (cosim_out[34]),
    .lock         (cosim_out[35]),
    .loss_of_lock (cosim_out[36]),
    .out_of_range (cosim_out[37])
  );

  // ---------------------------------------------------------------------------
  // Output packing
  // ---------------------------------------------------------------------------

  always_comb begin
    for (int k = 0; k < NC; k++)
      cosim_out[1 + k] = coarse[k];
    for (int k = 0; k < 7; k++) begin
      cosim_out[19 + k] = rise[k];
      cosim_out[26 + k] = fall[k];
    end
    for (int k = 0; k < 16; k++)
      cosim_out[38 + k] = reg_rdata[k];
    for (int k = 0; k < 127; k++) begin
      cosim_out[54 + k]  = rise_t[k];
      cosim_out[181 + k] = fall_t[k];
    end
  end

endmodule
