// -----------------------------------------------------------------------------
// lubin_reset_tb.sv   Icarus reset test of lubin_ctrl outputs
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lubin_reset_tb;

  localparam int  NC         = 18;
  localparam time CTL_PERIOD = 1600;

  logic          ctl_clk    = 1'b0;
  logic          rst_n      = 1'b1;
  logic [7:0]    word_rise  = 8'h0f;
  logic [7:0]    word_fall  = 8'hf0;
  logic [1:0]    dvfs_point = 2'd0;
  logic          freeze     = 1'b0;
  logic          reg_write  = 1'b0;
  logic [3:0]    reg_addr   = 4'd0;
  logic [15:0]   reg_wdata  = 16'h0000;

  logic [15:0]   reg_rdata;
  logic          pol;
  logic [NC-1:0] coarse;
  logic [6:0]    rise;
  logic [6:0]    fall;
  logic [126:0]  rise_t;
  logic [126:0]  fall_t;
  logic          fall_enable;
  logic          tile_hold;
  logic          lock;
  logic          loss_of_lock;
  logic          out_of_range;

  lubin_ctrl #(.NC(NC)) dut (
    .ctl_clk      (ctl_clk),
    .rst_n        (rst_n),
    .word_rise    (word_rise),
    .word_fall    (word_fall),
    .dvfs_point   (dvfs_point),
    .freeze       (freeze),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .pol          (pol),
    .coarse       (coarse),
    .rise         (rise),
    .fall         (fall),
    .rise_t       (rise_t),
    .fall_t       (fall_t),
    .fall_enable  (fall_enable),
    .tile_hold    (tile_hold),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .out_of_range (out_of_range)
  );

  always #(CTL_PERIOD / 2) ctl_clk = ~ctl_clk;

  // ---------------------------------------------------------------------------
  // Output scan
  // ---------------------------------------------------------------------------

  localparam int OUTPUTS = 12;

  bit    unknown [OUTPUTS];
  string names   [OUTPUTS] = '{"pol", "coarse", "rise", "fall", "fall_enable", "tile_hold",
                               "lock", "loss_of_lock", "out_of_range", "reg_rdata",
                               "rise_t", "fall_t"};

  task automatic scan();
    unknown[0]  |= $isunknown(pol);
    unknown[1]  |= $isunknown(coarse);
    unknown[2]  |= $isunknown(rise);
    unknown[3]  |= $isunknown(fall);
    unknown[4]  |= $isunknown(fall_enable);
    unknown[5]  |= $isunknown(tile_hold);
    unknown[6]  |= $isunknown(lock);
    unknown[7]  |= $isunknown(loss_of_lock);
    unknown[8]  |= $isunknown(out_of_range);
    unknown[9]  |= $isunknown(reg_rdata);
    unknown[10] |= $isunknown(rise_t);
    unknown[11] |= $isunknown(fall_t);
  endtask

  // Every read address, since reg_rdata is combinational
  task automatic scan_addresses();
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      scan();
    end
    reg_addr = 4'd0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // rst_n falls after time zero, so the asynchronous reset sees an edge.
  int count;

  initial begin

    #(CTL_PERIOD / 4);
    rst_n = 1'b0;
    repeat (3) @(posedge ctl_clk);
    @(negedge ctl_clk);
    scan_addresses();

    rst_n = 1'b1;
    repeat (8) begin
      @(negedge ctl_clk);
      scan_addresses();
    end

    count = 0;
    for (int k = 0; k < OUTPUTS; k++) begin
      if (unknown[k]) begin
        count++;
        $display("unknown after reset: %s", names[k]);
      end
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
