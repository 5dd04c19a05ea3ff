// ------------------------------------------------------------------
// lubin_ctrl_tb.sv   tracking testbench with behavioural line
// ------------------------------------------------------------------

`timescale 1ps / 1ps

module lubin_ctrl_tb;

  localparam int  NC          = 18;
  localparam time REF_PERIOD  = 200;
  localparam int  SETTLE_REF  = 224;
  localparam real SKEW_WINDOW = 4.0;

  logic          ref_clk = 1'b0;
  logic          ctl_clk = 1'b0;
  logic          rst_n   = 1'b0;

  logic [7:0]    shift_rise = '0;
  logic [7:0]    shift_fall = '0;
  logic [7:0]    word_rise  = '0;
  logic [7:0]    word_fall  = '0;

  logic          reg_write = 1'b0;
  logic [3:0]    reg_addr  = '0;
  logic [15:0]   reg_wdata = '0;
  logic [15:0]   reg_rdata;

  logic          pol;
  logic [NC-1:0] coarse;
  logic [6:0]    rise;
  logic [6:0]    fall;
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
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .pol          (pol),
    .coarse       (coarse),
    .rise         (rise),
    .fall         (fall),
    .fall_enable  (fall_enable),
    .tile_hold    (tile_hold),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .out_of_range (out_of_range)
  );

  // ---------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------

  always #(REF_PERIOD / 2)     ref_clk = ~ref_clk;
  always #(4 * REF_PERIOD)     ctl_clk = ~ctl_clk;

  // ---------------------------------------------------------------
  // Behavioural line and detectors
  // ---------------------------------------------------------------

  real   fine_ps     = 1.0;
  int    line_step   = 16;
  int    rise_base   = 64;
  int    fall_base   = 64;
  int    coarse_base = 8;
  real   rise_offset = 0.0;
  real   fall_offset = 0.0;
  real   noise_ps    = 0.0;
  bit    tie_words   = 1'b0;
  logic [15:0] lfsr  = 16'hace1;

  function automatic real coarse_ps();
    return fine_ps * line_step * real'($countones(coarse) - coarse_base);
  endfunction

  function automatic real rise_skew();
    return rise_offset + fine_ps * real'(int'(rise) - rise_base) + coarse_ps();
  endfunction

  function automatic real fall_skew();
    return fall_offset + fine_ps * real'(int'(fall) - fall_base) + coarse_ps();
  endfunction

  // Uniform in [-noise_ps, +noise_ps)
  function automatic real noise(input logic [15:0] value);
    return noise_ps * (real'(value) / 32768.0 - 1.0);
  endfunction

  // Decision register at the reference rate. Alternate bits give every
  // word four ones, so tie_words holds the codes still.
  always @(posedge ref_clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (tie_words) begin
      shift_rise <= {shift_rise[6:0], ~shift_rise[0]};
      shift_fall <= {shift_fall[6:0], ~shift_fall[0]};
    end else begin
      shift_rise <= {shift_rise[6:0], rise_skew() + noise(lfsr) < 0.0};
      shift_fall <= {shift_fall[6:0],
                     fall_enable && fall_skew() + noise({lfsr[7:0], lfsr[15:8]}) < 0.0};
    end
  end

  // Word register, as in the analog decision_shift
  always @(posedge ctl_clk) begin
    word_rise <= shift_rise;
    word_fall <= shift_fall;
  end

  // ---------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------

  time start_time   = 0;
  int  rise_outside = -1;
  int  fall_outside = -1;
  int  lock_cycle   = -1;
  int  hold_cycle   = -1;
  real rise_worst   = 0.0;

  function automatic int ref_cycle();
    return int'(($time - start_time) / REF_PERIOD);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  always @(posedge ref_clk) begin
    if (rst_n) begin
      if (magnitude(rise_skew()) > SKEW_WINDOW)
        rise_outside = ref_cycle();
      if (fall_enable && magnitude(fall_skew()) > SKEW_WINDOW)
        fall_outside = ref_cycle();
      if (ref_cycle() >= SETTLE_REF && magnitude(rise_skew()) > rise_worst)
        rise_worst = magnitude(rise_skew());
    end
  end

  always @(posedge ctl_clk) begin
    if (rst_n && lock && lock_cycle < 0)
      lock_cycle = ref_cycle() / 8;
    if (rst_n && !tile_hold && hold_cycle < 0)
      hold_cycle = ref_cycle() / 8;
  end

  // Code moves, sampled just after each controller edge
  int         blank_errors   = 0;
  int         locked_doubles = 0;
  bit         last_rise_up   = 1'b0;
  bit         span_on        = 1'b0;
  int         rise_low       = 127;
  int         rise_high      = 0;

  logic [6:0] rise_before;
  logic [6:0] fall_before;
  int         coarse_before;
  bit         locked_before;
  bit         writing;
  bit         coarse_moved   = 1'b0;
  bit         rise_moved     = 1'b0;

  always @(posedge ctl_clk) begin
    rise_before   = rise;
    fall_before   = fall;
    coarse_before = $countones(coarse);
    locked_before = lock;
    writing       = reg_write;
    #1;
    if (rst_n && !writing) begin
      if (coarse_moved && (rise != rise_before || fall != fall_before))
        blank_errors++;
      if (locked_before && lock && rise_moved && rise != rise_before)
        locked_doubles++;
    end
    coarse_moved = !writing && $countones(coarse) != coarse_before;
    rise_moved   = rise != rise_before;
    if (rise_moved)
      last_rise_up = rise > rise_before;
    if (span_on) begin
      rise_low  = int'(rise) < rise_low  ? int'(rise) : rise_low;
      rise_high = int'(rise) > rise_high ? int'(rise) : rise_high;
    end
  end

  // ---------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // ---------------------------------------------------------------
  // Register and reset helpers
  // ---------------------------------------------------------------

  task automatic cycles(input int count);
    repeat (count) @(posedge ctl_clk);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ctl_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ctl_clk);
    reg_write = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ctl_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = '0;
  endtask

  // Reset is released between edges, then the synchronizer takes two
  // cycles before registers accept writes.
  task automatic start(input int coarse_code, input int step_count, input bit polarity,
                       input int rise_code, input int fall_code);
    rst_n = 1'b0;
    cycles(2);
    @(negedge ctl_clk);
    rst_n        = 1'b1;
    start_time   = $time;
    rise_outside = -1;
    fall_outside = -1;
    lock_cycle   = -1;
    hold_cycle   = -1;
    rise_worst   = 0.0;
    blank_errors   = 0;
    locked_doubles = 0;
    cycles(2);
    write_register(4'd2, {polarity, 7'(step_count), 3'b000, 5'(coarse_code)});
    write_register(4'd3, {1'b0, 7'(fall_code), 1'b0, 7'(rise_code)});
  endtask

  task automatic line(input real fine, input int step_count, input int coarse_code,
                      input int rise_code, input int fall_code,
                      input real rise_start, input real fall_start, input real jitter);
    fine_ps     = fine;
    line_step   = step_count;
    coarse_base = coarse_code;
    rise_base   = rise_code;
    fall_base   = fall_code;
    rise_offset = rise_start;
    fall_offset = fall_start;
    noise_ps    = jitter;
  endtask

  // ---------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------

  task automatic settle_case(input string name, input real fine, input int step_count,
                             input real rise_start, input real fall_start, input real jitter);
    line(fine, step_count, 8, 64, 64, rise_start, fall_start, jitter);
    start(8, step_count, 1'b0, 64, 64);
    cycles(60);
    span_on   = 1'b1;
    rise_low  = 127;
    rise_high = 0;
    cycles(60);
    span_on   = 1'b0;
    $display("%s: rise inside %0.1f ps from ref cycle %0d (worst %0.2f ps after %0d)",
             name, SKEW_WINDOW, rise_outside + 1, rise_worst, SETTLE_REF);
    $display("%s: fall inside from ref cycle %0d, lock at ctl cycle %0d, tile_hold low at %0d",
             name, fall_outside + 1, lock_cycle, hold_cycle);
    check(rise_outside + 1 <= SETTLE_REF, {name, " rise settling"});
    check(lock && lock_cycle >= 0 && lock_cycle <= SETTLE_REF / 8, {name, " lock"});
    check(!tile_hold && hold_cycle == lock_cycle, {name, " tile_hold"});
    check(!loss_of_lock && !out_of_range, {name, " no flags"});
    if (jitter == 0.0)
      check(rise_high - rise_low <= 1, {name, " locked dither of one step"});
    check(locked_doubles == 0, {name, " locked moves every second cycle"});
  endtask

  task automatic handoff_up_case();
    line(1.0, 16, 8, 118, 100, -14.0, -12.0, 0.0);
    start(8, 16, 1'b0, 118, 100);
    cycles(120);
    $display("handoff_up: coarse %0d, rise %0d, fall %0d, rise skew %0.2f ps",
             $countones(coarse), rise, fall, rise_skew());
    check($countones(coarse) == 9, "handoff_up coarse moved one unit");
    check(lock && !out_of_range, "handoff_up lock");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "handoff_up rise skew");
    check(magnitude(fall_skew()) <= SKEW_WINDOW, "handoff_up fall skew");
    check(blank_errors == 0, "handoff_up no move in the cycle after");
  endtask

  task automatic handoff_down_case();
    line(1.0, 16, 8, 64, 10, 3.0, 12.0, 0.0);
    start(8, 16, 1'b0, 64, 10);
    cycles(120);
    $display("handoff_down: coarse %0d, rise %0d, fall %0d, fall skew %0.2f ps",
             $countones(coarse), rise, fall, fall_skew());
    check($countones(coarse) == 7, "handoff_down coarse moved one unit");
    check(lock && !out_of_range, "handoff_down lock");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "handoff_down rise skew");
    check(magnitude(fall_skew()) <= SKEW_WINDOW, "handoff_down fall skew");
    check(blank_errors == 0, "handoff_down no move in the cycle after");
  endtask

  task automatic range_top_case();
    logic [15:0] data;
    line(1.0, 16, NC - 2, 120, 100, -20.0, -2.0, 0.0);
    start(NC - 2, 16, 1'b0, 120, 100);
    cycles(40);
    check(out_of_range, "range_top out_of_range set");
    check($countones(coarse) == NC - 2, "range_top coarse held at NC-2");
    cycles(40);
    check(out_of_range, "range_top out_of_range sticky");
    write_register(4'd0, 16'h0002);
    @(posedge ctl_clk);
    #1;
    check(!out_of_range && tile_hold, "range_top cleared by restart");
    read_register(4'd1, data);
    check(data[3] && data[6:4] == 3'd0, "range_top status after restart");
  endtask

  task automatic range_bottom_case();
    line(1.0, 16, 1, 6, 20, 20.0, 2.0, 0.0);
    start(1, 16, 1'b0, 6, 20);
    cycles(40);
    check(out_of_range, "range_bottom out_of_range set");
    check($countones(coarse) == 1, "range_bottom coarse held at 1");
  endtask

  // Rise pinned at the top and fall at the bottom leave no coarse move.
  task automatic range_stuck_case();
    int pinned_cycle;
    int set_cycle;
    line(1.0, 16, 8, 124, 4, -20.0, 20.0, 0.0);
    start(8, 16, 1'b0, 124, 4);
    pinned_cycle = -1;
    set_cycle    = -1;
    for (int k = 0; k < 60; k++) begin
      @(posedge ctl_clk);
      #1;
      if (rise == 7'd127 && fall == 7'd0 && pinned_cycle < 0)
        pinned_cycle = ref_cycle() / 8;
      if (out_of_range && set_cycle < 0)
        set_cycle = ref_cycle() / 8;
    end
    $display("range_stuck: out_of_range %0d ctl cycles after both codes pinned",
             set_cycle - pinned_cycle);
    check(out_of_range, "range_stuck out_of_range set");
    check(set_cycle - pinned_cycle == 8, "range_stuck waits for eight moves");
    check($countones(coarse) == 8, "range_stuck coarse unchanged");
  endtask

  task automatic loss_case();
    line(1.0, 16, 8, 64, 64, -20.0, -8.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    cycles(60);
    check(lock && !loss_of_lock, "loss locked before the step");

    // A 15 ps step needs more than eight moves at half rate
    rise_offset = rise_offset - 15.0;
    cycles(24);
    check(loss_of_lock, "loss loss_of_lock set");
    check(!tile_hold, "loss tile_hold stays low");
    cycles(60);
    check(lock && loss_of_lock, "loss relocked, flag sticky");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "loss rise skew after relock");
    write_register(4'd0, 16'h0004);
    @(posedge ctl_clk);
    #1;
    check(!loss_of_lock && lock, "loss cleared by CONTROL write");
  endtask

  // The dither move just before the step counts when it goes up.
  task automatic loss_timing_case();
    int step_code;
    int loss_code;
    int expected;
    line(1.0, 16, 8, 64, 64, -20.0, -8.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    cycles(60);
    rise_offset = rise_offset - 30.0;
    step_code   = int'(rise);
    expected    = last_rise_up ? 7 : 8;
    loss_code   = -1;
    for (int k = 0; k < 40; k++) begin
      @(posedge ctl_clk);
      #2;
      if (loss_of_lock && loss_code < 0)
        loss_code = int'(rise);
    end
    $display("loss_timing: loss_of_lock after %0d moves up from code %0d (expected %0d)",
             loss_code - step_code, step_code, expected);
    check(loss_code - step_code == expected, "loss_timing eight moves one way");
  endtask

  task automatic fallback_case();
    bit follows;
    line(1.0, 16, 8, 64, 64, -20.0, 10.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    write_register(4'd0, 16'h0001);
    #1;
    check(!fall_enable, "fallback fall_enable low");
    follows = 1'b1;
    for (int k = 0; k < 80; k++) begin
      @(posedge ctl_clk);
      #1;
      follows &= fall == rise;
    end
    check(follows, "fallback fall follows rise");
    check(lock && !tile_hold, "fallback lock on rise alone");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "fallback rise skew");
    write_register(4'd0, 16'h0000);
    #1;
    check(fall_enable && !lock, "fallback exit clears lock");
  endtask

  task automatic register_case();
    logic [15:0] data;
    line(1.0, 16, 8, 64, 64, 0.0, 0.0, 0.0);
    tie_words = 1'b1;
    rst_n = 1'b0;
    cycles(2);
    #1;
    check(tile_hold && !lock && !loss_of_lock && !out_of_range, "register reset flags");
    check($countones(coarse) == 8 && coarse == 18'h000ff, "register reset coarse");
    check(rise == 7'd64 && fall == 7'd64 && !pol && fall_enable, "register reset codes");
    @(negedge ctl_clk);
    rst_n = 1'b1;
    cycles(2);

    read_register(4'd2, data);
    check(data == 16'h1008, "register CODE_COARSE reset value");
    read_register(4'd3, data);
    check(data == 16'h4040, "register CODE_FINE reset value");

    write_register(4'd2, 16'h9405);
    read_register(4'd2, data);
    check(data == 16'h9405, "register CODE_COARSE read-back");
    check(pol && coarse == 18'h0001f, "register CODE_COARSE outputs");

    write_register(4'd3, 16'h5a21);
    read_register(4'd3, data);
    check(data == 16'h5a21, "register CODE_FINE read-back");
    check(rise == 7'd33 && fall == 7'd90, "register CODE_FINE outputs");

    write_register(4'd2, 16'h101f);
    read_register(4'd2, data);
    check(data == 16'h1011 && coarse == 18'h1ffff, "register coarse code clamped to NC-1");

    write_register(4'd0, 16'h0007);
    read_register(4'd0, data);
    check(data == 16'h0001, "register CONTROL reads mode only");
    check(!fall_enable, "register mode drives fall_enable");

    read_register(4'd1, data);
    check(data[3] && data[6:4] == 3'd0 && data[9:8] == 2'd0, "register STATUS after restart");
    cycles(6);
    read_register(4'd1, data);
    check(data[6:4] == 3'd1, "register STATUS tracking state");

    read_register(4'd9, data);
    check(data == 16'h0000, "register unused address reads zero");
    tie_words = 1'b0;
  endtask

  // ---------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------

  initial begin
    settle_case("settle_0p5ps",        0.5, 24, -20.0,   8.0, 0.0);
    settle_case("settle_1p0ps",        1.0, 16, -20.0, -14.0, 0.0);
    settle_case("settle_0p5ps_offset", 0.5, 24, -20.3,   8.2, 0.0);
    settle_case("settle_1p0ps_offset", 1.0, 16, -20.6, -13.7, 0.0);
    settle_case("settle_0p5ps_noise",  0.5, 24, -20.0,   8.0, 1.5);
    settle_case("settle_1p0ps_noise",  1.0, 16, -20.0, -14.0, 1.5);
    handoff_up_case();
    handoff_down_case();
    range_top_case();
    range_bottom_case();
    range_stuck_case();
    loss_case();
    loss_timing_case();
    fallback_case();
    register_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
