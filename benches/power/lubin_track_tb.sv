// -----------------------------------------------------------------------------
// lubin_track_tb.sv   preset writes and behavioural tracking loop
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lubin_track_tb;

  localparam time CTL_PERIOD = 1000;
  localparam time FIRST_EDGE = CTL_PERIOD;
  localparam time WORD_DELAY = CTL_PERIOD / 4;
  localparam time LINE_DELAY = CTL_PERIOD / 2;

  localparam logic [3:0] ADDR_CONTROL = 4'd0;
  localparam logic [3:0] ADDR_STATUS  = 4'd1;

  // The tie alternates, so that it is a tie both over all eight decisions
  // and over the two newest, which are all a word counts after a move.
  localparam logic [7:0] WORD_EARLY = 8'hff;
  localparam logic [7:0] WORD_LATE  = 8'h00;
  localparam logic [7:0] WORD_TIE   = 8'haa;

  logic          ctl_clk    = 1'b0;
  logic          rst_n      = 1'b1;
  logic [7:0]    word_rise  = WORD_TIE;
  logic [7:0]    word_fall  = WORD_TIE;
  logic [1:0]    dvfs_point = 2'd0;
  logic          freeze     = 1'b0;
  logic          reg_write  = 1'b0;
  logic [3:0]    reg_addr   = 4'd0;
  logic [15:0]   reg_wdata  = 16'h0000;

  logic [15:0]   reg_rdata;
  logic          pol;
  logic [17:0]   coarse;
  logic [6:0]    rise;
  logic [6:0]    fall;
  logic [126:0]  rise_t;
  logic [126:0]  fall_t;
  logic          fall_enable;
  logic          tile_hold;
  logic          lock;
  logic          loss_of_lock;
  logic          out_of_range;

  lubin_ctrl dut (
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

  // ---------------------------------------------------------------------------
  // Plusargs
  // ---------------------------------------------------------------------------

  string stimulus_file;
  int    cycles;
  int    target_rise;
  int    target_fall;
  int    fallback;
  int    state_edge = -1;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file))  $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("cycles=%d", cycles))           $fatal(1, "no +cycles=N");
    if (!$value$plusargs("target_rise=%d", target_rise)) $fatal(1, "no +target_rise=CODE");
    if (!$value$plusargs("target_fall=%d", target_fall)) $fatal(1, "no +target_fall=CODE");
    if (!$value$plusargs("fallback=%d", fallback))       $fatal(1, "no +fallback=0|1");
    if (cycles < 1 || fallback < 0 || fallback > 1)
      $fatal(1, "cycles %0d or fallback %0d out of range", cycles, fallback);
    if (target_rise < 0 || target_rise > 126 || target_fall < 0 || target_fall > 126)
      $fatal(1, "targets %0d and %0d must lie in 0..126", target_rise, target_fall);
`ifdef FLOP_STATE
    if (!$value$plusargs("state_edge=%d", state_edge) || state_edge < 0 || state_edge >= cycles)
      $fatal(1, "+state_edge=N must lie in 0..%0d", cycles - 1);
`endif

    // Port rows and the loop
    fork
      drive();
      track();
    join_none
  end

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------

  initial begin
    #(FIRST_EDGE);
    forever begin
      ctl_clk = 1'b1;
      #(CTL_PERIOD / 2);
      ctl_clk = 1'b0;
      #(CTL_PERIOD / 2);
    end
  end

  // ---------------------------------------------------------------------------
  // Register port, reset, freeze and DVFS point
  // ---------------------------------------------------------------------------

  // Each row is a quarter period count from edge 0 and the port state from
  // then on: rst_n reg_write reg_addr reg_wdata freeze dvfs_point.
  task automatic drive();
    int     file;
    int     count;
    int     quarter;
    int     last = -5;
    int     values [6];
    longint moment;

    file = $fopen(stimulus_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", stimulus_file);
    forever begin
      count = $fscanf(file, "%d %d %d %d %d %d %d\n", quarter, values[0], values[1], values[2],
                      values[3], values[4], values[5]);
      if (count == -1) break;
      if (count != 7) $fatal(1, "unparsed row after quarter %0d in %s", last, stimulus_file);
      if (quarter <= last)
        $fatal(1, "stimulus row at quarter %0d does not follow %0d", quarter, last);
      last = quarter;

      moment = longint'(FIRST_EDGE) + longint'(quarter) * longint'(CTL_PERIOD) / 4;
      if (moment < longint'($time))
        $fatal(1, "stimulus row at quarter %0d lies before the start", quarter);
      #(moment - longint'($time));
      rst_n      = values[0][0];
      reg_write  = values[1][0];
      reg_addr   = values[2][3:0];
      reg_wdata  = values[3][15:0];
      freeze     = values[4][0];
      dvfs_point = values[5][1:0];
    end
    $fclose(file);
    if (last == -5) $fatal(1, "no stimulus rows in %s", stimulus_file);
  endtask

  // ---------------------------------------------------------------------------
  // Behavioural loop and cycle lines
  // ---------------------------------------------------------------------------

  // A code at or below its target votes early, which raises it, and one
  // above votes late. The fall word of the fallback mode is a tie.
  function automatic logic [7:0] vote(input logic [6:0] code, input int target);
    return (int'(code) <= target) ? WORD_EARLY : WORD_LATE;
  endfunction

`ifdef FLOP_STATE
  task automatic print_state();
    `include "lubin_flop_state.svh"
  endtask
`endif

  task automatic track();
    logic [15:0] control;

    $display("timing period %0d word %0d line %0d", CTL_PERIOD, WORD_DELAY, LINE_DELAY);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ctl_clk);

      #(WORD_DELAY);
      word_rise = vote(rise, target_rise);
      word_fall = fallback ? WORD_TIE : vote(fall, target_fall);

      #(LINE_DELAY - WORD_DELAY);
      $display("cycle %0d word_rise %h word_fall %h pol %b coarse %h rise %0d fall %0d rise_t %h fall_t %h fall_enable %b lock %b tile_hold %b loss_of_lock %b out_of_range %b reg_rdata %h",
               cycle, word_rise, word_fall, pol, coarse, rise, fall, rise_t, fall_t, fall_enable,
               lock, tile_hold, loss_of_lock, out_of_range, reg_rdata);
`ifdef FLOP_STATE
      if (cycle == state_edge) begin
        $display("state %0d begin", cycle);
        print_state();
        $display("state %0d end", cycle);
      end
`endif
    end

    // Register readback, between two edges, because reg_rdata follows
    // reg_addr without a clock
    reg_addr = ADDR_CONTROL;
    #1;
    control = reg_rdata;
    reg_addr = ADDR_STATUS;
    #1;
    $display("readback control %h status %h", control, reg_rdata);
    $display("done %0d cycles", cycles);
    $finish;
  endtask

endmodule
