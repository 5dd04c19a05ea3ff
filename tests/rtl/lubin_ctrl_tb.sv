// -----------------------------------------------------------------------------
// lubin_ctrl_tb.sv   tracking testbench with behavioural line
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lubin_ctrl_tb;

  localparam int  NC          = 18;
  localparam time REF_PERIOD  = 200;
  localparam int  SETTLE_REF  = 224;
  localparam real SKEW_WINDOW = 4.0;

  logic          ref_clk = 1'b0;
  logic          ctl_clk = 1'b0;
  logic          rst_n   = 1'b1;

  logic [7:0]    shift_rise = '0;
  logic [7:0]    shift_fall = '0;
  logic [7:0]    word_rise  = '0;
  logic [7:0]    word_fall  = '0;

  logic [1:0]    dvfs_point = '0;
  logic          freeze     = 1'b0;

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
    .fall_enable  (fall_enable),
    .tile_hold    (tile_hold),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .out_of_range (out_of_range)
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  always #(REF_PERIOD / 2)     ref_clk = ~ref_clk;
  always #(4 * REF_PERIOD)     ctl_clk = ~ctl_clk;

  // ---------------------------------------------------------------------------
  // Behavioural line and detectors
  // ---------------------------------------------------------------------------

  real   fine_ps     = 1.0;
  real   bend        = 0.0;
  real   unit_ps     = 16.0;
  real   period_ps   = 200.0;
  real   distortion  = 0.0;
  int    rise_base   = 64;
  int    fall_base   = 64;
  int    coarse_base = 8;
  real   rise_offset = 0.0;
  real   fall_offset = 0.0;
  real   noise_ps    = 0.0;
  bit    tie_words   = 1'b0;
  logic [15:0] lfsr  = 16'hace1;

  // The fine step grows along the code by a factor of 1 + 2 * bend.
  function automatic real fine_delay(input int code);
    return fine_ps * (real'(code) + bend * real'(code * code) / 127.0);
  endfunction

  function automatic real coarse_ps();
    return unit_ps * real'($countones(coarse) - coarse_base);
  endfunction

  // Edge position seen by a detector, folded into one reference period
  function automatic real wrap(input real value);
    return value - period_ps * $floor((value + period_ps / 2.0) / period_ps);
  endfunction

  function automatic real rise_skew();
    return wrap(rise_offset + fine_delay(int'(rise)) - fine_delay(rise_base) + coarse_ps()
                + (pol ? period_ps / 2.0 + distortion : 0.0));
  endfunction

  function automatic real fall_skew();
    return wrap(fall_offset + fine_delay(int'(fall)) - fine_delay(fall_base) + coarse_ps()
                + (pol ? period_ps / 2.0 - distortion : 0.0));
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

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  time start_time   = 0;
  int  rise_outside = -1;
  int  fall_outside = -1;
  int  lock_cycle   = -1;
  int  hold_cycle   = -1;
  real rise_worst   = 0.0;

  function automatic int ref_cycle();
    return int'(($time - start_time) / REF_PERIOD);
  endfunction

  function automatic int ctl_cycle();
    return ref_cycle() / 8;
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
      lock_cycle = ctl_cycle();
    if (rst_n && !tile_hold && hold_cycle < 0)
      hold_cycle = ctl_cycle();
  end

  // Code moves, sampled just after each controller edge
  int         blank_errors   = 0;
  int         locked_doubles = 0;
  int         jump_errors    = 0;
  int         flip_errors    = 0;
  int         walk_errors    = 0;
  int         handoffs       = 0;
  real        landing        [$];
  bit         last_rise_up   = 1'b0;
  bit         verbose        = 1'b0;
  bit         span_on        = 1'b0;
  int         rise_low       = 127;
  int         rise_high      = 0;

  logic [6:0] rise_before;
  logic [6:0] fall_before;
  int         coarse_before;
  bit         pol_before;
  bit         locked_before;
  bit         held_before;
  bit         writing;
  bit         coarse_moved   = 1'b0;
  bit         rise_moved     = 1'b0;
  real        delay_before;

  function automatic real rise_delay(input int units, input int code);
    return unit_ps * real'(units) + fine_delay(code);
  endfunction

  function automatic int distance(input int first, input int second);
    return first > second ? first - second : second - first;
  endfunction

  always @(posedge ctl_clk) begin
    rise_before   = rise;
    fall_before   = fall;
    coarse_before = $countones(coarse);
    pol_before    = pol;
    locked_before = lock;
    held_before   = tile_hold;
    writing       = reg_write;
    delay_before  = rise_delay(coarse_before, int'(rise));
    #1;
    if (rst_n && !writing) begin
      if (coarse_moved && (rise != rise_before || fall != fall_before))
        blank_errors++;
      if (locked_before && lock && rise_moved && rise != rise_before)
        locked_doubles++;

      // Multi-unit jumps only under tile_hold, flips only with fall on rise
      if (!held_before && distance($countones(coarse), coarse_before) > 1)
        jump_errors++;
      if (!held_before && pol != pol_before && fall_before != rise_before)
        flip_errors++;
      if (!held_before && $countones(coarse) == coarse_before
          && (distance(int'(rise), int'(rise_before)) > 16
              || distance(int'(fall), int'(fall_before)) > 16))
        walk_errors++;

      // Landing of a hand-off, in steps at the new code
      if (!held_before && distance($countones(coarse), coarse_before) == 1) begin
        handoffs++;
        landing.push_back((rise_delay($countones(coarse), int'(rise)) - delay_before)
                          / (fine_delay(int'(rise) + 1) - fine_delay(int'(rise))));
        if (verbose)
          $display("  hand-off at %0d: coarse %0d to %0d, rise %0d to %0d, fall %0d to %0d, counts %0d %0d",
                   ctl_cycle(), coarse_before, $countones(coarse), rise_before, rise,
                   fall_before, fall, dut.rise_upper_step, dut.fall_upper_step);
      end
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

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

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

  // ---------------------------------------------------------------------------
  // Register and reset helpers
  // ---------------------------------------------------------------------------

  localparam logic [3:0] CONTROL     = 4'd0;
  localparam logic [3:0] STATUS      = 4'd1;
  localparam logic [3:0] CODE_COARSE = 4'd2;
  localparam logic [3:0] CODE_FINE   = 4'd3;
  localparam logic [3:0] TABLE_FINE  = 4'd8;
  localparam logic [3:0] STEP_RISE   = 4'd12;
  localparam logic [3:0] STEP_FALL   = 4'd13;

  localparam int STATE_TRACK  = 1;
  localparam int STATE_SEARCH = 2;
  localparam int STATE_HALT   = 5;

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

  task automatic clear_monitors();
    start_time     = $time;
    rise_outside   = -1;
    fall_outside   = -1;
    lock_cycle     = -1;
    hold_cycle     = -1;
    rise_worst     = 0.0;
    blank_errors   = 0;
    locked_doubles = 0;
    jump_errors    = 0;
    flip_errors    = 0;
    walk_errors    = 0;
    handoffs       = 0;
    landing.delete();
  endtask

  // Reset is released between edges, then the synchronizer takes two
  // cycles before registers accept writes.
  task automatic reset_only();
    rst_n      = 1'b0;
    freeze     = 1'b0;
    dvfs_point = '0;
    cycles(2);
    @(negedge ctl_clk);
    rst_n = 1'b1;
    clear_monitors();
  endtask

  // Presets on consecutive cycles, as the transistor loop writes them
  task automatic start(input int coarse_code, input int step_count, input bit polarity,
                       input int rise_code, input int fall_code);
    reset_only();
    cycles(2);
    @(negedge ctl_clk);
    reg_write = 1'b1;
    reg_addr  = STEP_RISE;
    reg_wdata = {1'b0, 7'(step_count), 1'b0, 7'(step_count)};
    @(negedge ctl_clk);
    reg_addr  = STEP_FALL;
    @(negedge ctl_clk);
    reg_addr  = CODE_COARSE;
    reg_wdata = {polarity, 10'd0, 5'(coarse_code)};
    @(negedge ctl_clk);
    reg_addr  = CODE_FINE;
    reg_wdata = {1'b0, 7'(fall_code), 1'b0, 7'(rise_code)};
    @(negedge ctl_clk);
    reg_write = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
  endtask

  task automatic line(input real fine, input int step_count, input int coarse_code,
                      input int rise_code, input int fall_code,
                      input real rise_start, input real fall_start, input real jitter);
    fine_ps     = fine;
    bend        = 0.0;
    unit_ps     = fine * real'(step_count);
    period_ps   = real'(REF_PERIOD);
    distortion  = 0.0;
    coarse_base = coarse_code;
    rise_base   = rise_code;
    fall_base   = fall_code;
    rise_offset = rise_start;
    fall_offset = fall_start;
    noise_ps    = jitter;
  endtask

  // Line for the search cases, referred to coarse 8 and fine 64
  task automatic search_line(input real period, input real unit, input real fine,
                             input real curve, input real rise_start, input real fall_start,
                             input real shift);
    line(fine, 16, 8, 64, 64, rise_start, fall_start, 0.0);
    period_ps  = period;
    unit_ps    = unit;
    bend       = curve;
    distortion = shift;
  endtask

  // ---------------------------------------------------------------------------
  // Tracking from preset codes
  // ---------------------------------------------------------------------------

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

  // ---------------------------------------------------------------------------
  // Range limits
  // ---------------------------------------------------------------------------

  // A search without a lock point scans coarse 1 to NC-2 in both
  // polarities at three cycles a probe. The code pinned after a preset at
  // an end of the line starts it within 16 cycles.
  localparam int RANGE_WAIT = 2 * 3 * (NC - 2) + 16;

  // A line without a second transition: the pinned code sends the search
  // on, which finds nothing in either polarity.
  task automatic range_top_case();
    logic [15:0] data;
    line(1.0, 16, NC - 1, 120, 100, -20.0, -2.0, 0.0);
    period_ps = 1.0e6;
    start(NC - 1, 16, 1'b0, 120, 100);
    cycles(RANGE_WAIT);
    check(out_of_range, "range_top out_of_range set");
    check(tile_hold && !lock, "range_top tile_hold held");
    read_register(STATUS, data);
    check(data[8:5] == 4'(STATE_HALT), "range_top status halted");
    cycles(40);
    check(out_of_range, "range_top out_of_range sticky");
    write_register(CONTROL, 16'h0002);
    @(posedge ctl_clk);
    #1;
    check(!out_of_range && tile_hold, "range_top cleared by restart");
    read_register(STATUS, data);
    check(data[3] && data[8:5] == 4'd0, "range_top status after restart");
  endtask

  task automatic range_bottom_case();
    line(1.0, 16, 0, 6, 20, 20.0, 2.0, 0.0);
    period_ps = 1.0e6;
    start(0, 16, 1'b0, 6, 20);
    cycles(RANGE_WAIT);
    check(out_of_range, "range_bottom out_of_range set");
    check(tile_hold, "range_bottom tile_hold held");
  endtask

  // Locked at the last coarse code, then a step drives rise to its end.
  task automatic range_stuck_case();
    int pinned_cycle;
    int set_cycle;
    line(1.0, 16, NC - 1, 100, 100, -6.0, -6.0, 0.0);
    period_ps = 1.0e6;
    start(NC - 1, 16, 1'b0, 100, 100);
    cycles(60);
    check(lock && !tile_hold, "range_stuck locked first");
    rise_offset = rise_offset - 60.0;
    pinned_cycle = -1;
    set_cycle    = -1;
    for (int k = 0; k < 100; k++) begin
      @(posedge ctl_clk);
      #1;
      if (rise == 7'd127 && pinned_cycle < 0)
        pinned_cycle = ctl_cycle();
      if (out_of_range && set_cycle < 0)
        set_cycle = ctl_cycle();
    end
    $display("range_stuck: out_of_range %0d ctl cycles after rise pinned", set_cycle - pinned_cycle);
    check(out_of_range, "range_stuck out_of_range set");
    check(set_cycle - pinned_cycle >= 8 && set_cycle - pinned_cycle <= 9,
          "range_stuck waits for eight moves");
    check($countones(coarse) == NC - 1, "range_stuck coarse unchanged");
    check(jump_errors == 0, "range_stuck no jump");
  endtask

  // ---------------------------------------------------------------------------
  // Loss of lock
  // ---------------------------------------------------------------------------

  task automatic loss_case();
    line(1.0, 16, 8, 64, 64, -20.0, -8.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    cycles(60);
    check(lock && !loss_of_lock, "loss locked before the step");

    // A 25 ps step needs more than sixteen moves at half rate
    rise_offset = rise_offset - 25.0;
    cycles(40);
    check(loss_of_lock, "loss loss_of_lock set");
    check(!tile_hold, "loss tile_hold stays low");
    cycles(60);
    check(lock && loss_of_lock, "loss relocked, flag sticky");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "loss rise skew after relock");
    write_register(CONTROL, 16'h0004);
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
    rise_offset = rise_offset - 40.0;
    step_code   = int'(rise);
    expected    = last_rise_up ? 15 : 16;
    loss_code   = -1;
    for (int k = 0; k < 60; k++) begin
      @(posedge ctl_clk);
      #2;
      if (loss_of_lock && loss_code < 0)
        loss_code = int'(rise);
    end
    $display("loss_timing: loss_of_lock after %0d moves up from code %0d (expected %0d)",
             loss_code - step_code, step_code, expected);
    check(loss_code - step_code == expected, "loss_timing sixteen moves one way");
  endtask

  // A 10 ps drift over 400 ns is tracked without the flag.
  task automatic drift_case();
    line(1.0, 16, 8, 64, 64, -20.0, -8.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    cycles(60);
    for (int k = 0; k < 250; k++) begin
      @(posedge ctl_clk);
      rise_offset = rise_offset - 0.04;
      fall_offset = fall_offset - 0.04;
    end
    cycles(20);
    check(lock && !loss_of_lock, "drift tracked without loss_of_lock");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "drift rise skew");
  endtask

  // ---------------------------------------------------------------------------
  // Fallback mode
  // ---------------------------------------------------------------------------

  task automatic fallback_case();
    bit follows;
    line(1.0, 16, 8, 64, 64, -20.0, 10.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    write_register(CONTROL, 16'h0001);
    #1;
    check(!fall_enable, "fallback fall_enable low");
    follows = 1'b1;
    for (int k = 0; k < 120; k++) begin
      @(posedge ctl_clk);
      #1;
      follows &= fall == rise;
    end
    check(follows, "fallback fall follows rise");
    check(lock && !tile_hold, "fallback lock on rise alone");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "fallback rise skew");
    write_register(CONTROL, 16'h0000);
    #1;
    check(fall_enable && !lock, "fallback exit clears lock");
  endtask

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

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

    read_register(CODE_COARSE, data);
    check(data == 16'h0008, "register CODE_COARSE reset value");
    read_register(CODE_FINE, data);
    check(data == 16'h4040, "register CODE_FINE reset value");
    read_register(STEP_RISE, data);
    check(data == 16'h1010, "register STEP_RISE reset value");
    for (int k = 4; k < 12; k++) begin
      read_register(4'(k), data);
      check(data == 16'h0000, "register table empty after reset");
    end

    write_register(CODE_COARSE, 16'h8005);
    read_register(CODE_COARSE, data);
    check(data == 16'h8005, "register CODE_COARSE read-back");
    check(pol && coarse == 18'h0001f, "register CODE_COARSE outputs");

    write_register(CODE_FINE, 16'h5a21);
    read_register(CODE_FINE, data);
    check(data == 16'h5a21, "register CODE_FINE read-back");
    check(rise == 7'd33 && fall == 7'd90, "register CODE_FINE outputs");

    write_register(STEP_RISE, 16'h1a0b);
    write_register(STEP_FALL, 16'h0c1d);
    read_register(STEP_RISE, data);
    check(data == 16'h1a0b, "register STEP_RISE read-back");
    read_register(STEP_FALL, data);
    check(data == 16'h0c1d, "register STEP_FALL read-back");

    read_register(STATUS, data);
    check(data[8:5] == 4'(STATE_TRACK), "register STATUS tracking after preset");

    write_register(CODE_COARSE, 16'h001f);
    read_register(CODE_COARSE, data);
    check(data == 16'h0011 && coarse == 18'h1ffff, "register coarse code clamped to NC-1");

    write_register(CONTROL, 16'h0007);
    read_register(CONTROL, data);
    check(data == 16'h0001, "register CONTROL reads mode only");
    check(!fall_enable, "register mode drives fall_enable");

    read_register(STATUS, data);
    check(data[3] && data[8:5] == 4'd0 && data[10:9] == 2'd0, "register STATUS after restart");
    cycles(6);
    read_register(STATUS, data);
    check(data[8:5] == 4'(STATE_SEARCH), "register STATUS search state");

    freeze     = 1'b1;
    dvfs_point = 2'd2;
    cycles(3);
    read_register(STATUS, data);
    check(data[4], "register STATUS freeze synchronised");

    read_register(4'd14, data);
    check(data == 16'h0000, "register unused address reads zero");
    freeze     = 1'b0;
    dvfs_point = 2'd0;
    tie_words  = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Search and step count from reset
  // ---------------------------------------------------------------------------

  task automatic search_case(input string name, input real period, input real unit,
                             input real fine, input real rise_start, input real shift,
                             input bit polarity);
    logic [15:0] data;
    int          expected;
    search_line(period, unit, fine, 0.0, rise_start, rise_start + 6.0, shift);
    reset_only();
    cycles(250);
    read_register(STEP_RISE, data);
    expected = int'(unit / fine);
    $display("%s: lock at ctl cycle %0d, pol %0d, coarse %0d, rise %0d, fall %0d, count %0d (line %0d), skew %0.2f ps",
             name, lock_cycle, pol, $countones(coarse), rise, fall, data[6:0], expected,
             rise_skew());
    check(lock && lock_cycle >= 0 && lock_cycle <= 256, {name, " lock from reset"});
    check(!tile_hold && hold_cycle == lock_cycle, {name, " tile_hold falls at lock"});
    check(pol == polarity, {name, " polarity"});
    check(distance(int'(data[6:0]), expected) <= 1 && distance(int'(data[14:8]), expected) <= 1,
          {name, " step count"});
    check(magnitude(rise_skew()) <= 2.0 * fine && magnitude(fall_skew()) <= 2.0 * fine,
          {name, " skew within two steps"});
    check(!out_of_range && !loss_of_lock, {name, " no flags"});
    check(jump_errors == 0, {name, " no jump after tile_hold"});
  endtask

  // Counts at insertion delays spread over one coarse step
  task automatic count_case(input string name, input real unit, input real fine);
    logic [15:0] rise_data;
    logic [15:0] fall_data;
    real         expected;
    expected = unit / fine;
    for (int k = 0; k < 5; k++) begin
      search_line(200.0, unit, fine, 0.0, -unit * real'(k) / 5.0, -unit * real'(k) / 5.0, 0.0);
      reset_only();
      cycles(150);
      read_register(STEP_RISE, rise_data);
      read_register(STEP_FALL, fall_data);
      $display("%s %0d/5: lock %0d, coarse %0d, rise %0d, counts rise %0d/%0d fall %0d/%0d, line %0.1f",
               name, k, lock, $countones(coarse), rise, rise_data[6:0], rise_data[14:8],
               fall_data[6:0], fall_data[14:8], expected);
      check(lock && magnitude(real'(rise_data[6:0]) - expected) <= 2.0
            && magnitude(real'(rise_data[14:8]) - expected) <= 2.0
            && magnitude(real'(fall_data[6:0]) - expected) <= 2.0
            && magnitude(real'(fall_data[14:8]) - expected) <= 2.0,
            $sformatf("%s %0d/5 counts", name, k));
    end
  endtask

  task automatic search_fail_case();
    logic [15:0] data;
    search_line(1.0e6, 12.0, 0.5, 0.0, -300.0, -300.0, 0.0);
    reset_only();
    cycles(120);
    read_register(STATUS, data);
    check(out_of_range && tile_hold && !lock, "search_fail out_of_range after both polarities");
    check(data[8:5] == 4'(STATE_HALT), "search_fail halted");
  endtask

  // ---------------------------------------------------------------------------
  // Hand-off landing on a bent line
  // ---------------------------------------------------------------------------

  // The fine step doubles along the code, so the count taken at mid-span
  // is too large at the top. The first hand-off corrects it.
  task automatic landing_case();
    logic [15:0] data;
    string       text;
    int          late_misses;
    search_line(200.0, 12.0, 0.5, 0.5, -16.8, -18.0, 0.0);
    reset_only();
    cycles(200);
    check(lock, "landing locked before the drift");
    verbose = 1'b1;
    for (int k = 0; k < 3000; k++) begin
      @(posedge ctl_clk);
      rise_offset = rise_offset - 0.04;
      fall_offset = fall_offset - 0.04;
    end
    read_register(STEP_RISE, data);
    text = "";
    late_misses = 0;
    foreach (landing[k]) begin
      text = {text, $sformatf(" %0.1f", landing[k])};
      if (k > 0 && magnitude(landing[k]) > 2.0)
        late_misses++;
    end
    verbose = 1'b0;
    $display("landing: %0d hand-offs, landing in steps%s, upper count %0d",
             handoffs, text, data[14:8]);
    $display("landing: coarse %0d, rise %0d, fall %0d, lock %0d, flags %0d %0d, skew %0.2f %0.2f",
             $countones(coarse), rise, fall, lock, loss_of_lock, out_of_range,
             rise_skew(), fall_skew());
    check(handoffs >= 3, "landing enough hand-offs");
    check(late_misses == 0, "landing within two steps after the first");
    check(!loss_of_lock && !out_of_range, "landing no flags");
  endtask

  // ---------------------------------------------------------------------------
  // Table and reload
  // ---------------------------------------------------------------------------

  // Dither may have moved the codes by a step since the entry was written.
  task automatic table_check(input string name, input int point, input bit polarity);
    logic [15:0] coarse_data;
    logic [15:0] fine_data;
    int          stored_offset;
    read_register(4'(4 + point), coarse_data);
    read_register(4'(8 + point), fine_data);
    stored_offset = int'($signed(fine_data[14:7]));
    check(coarse_data[15] && coarse_data[14] == polarity
          && int'(coarse_data[4:0]) == $countones(coarse), {name, " TABLE_COARSE"});
    check(fine_data[15] && distance(int'(fine_data[6:0]), int'(rise)) <= 1
          && distance(stored_offset, int'(fall) - int'(rise)) <= 2, {name, " TABLE_FINE"});
  endtask

  task automatic reload_case();
    int release_cycle;
    int relock;
    bit hold_rose;
    bit cleared;

    // Point 0 at 5.0 GHz in pol 0, point 1 at 3.2 GHz in pol 1. At point 0
    // the pol 0 lock point lies next to the middle probe, so the scan meets
    // it first.
    search_line(200.0, 12.0, 0.5, 0.0, -4.8, -10.8, 5.0);
    reset_only();
    cycles(200);
    check(lock && !pol, "reload first point locked");
    table_check("reload point 0", 0, 1'b0);

    freeze = 1'b1;
    cycles(3);
    search_line(312.0, 12.0, 0.5, 0.0, 150.0, 160.0, 5.0);
    dvfs_point = 2'd1;
    cycles(3);
    freeze = 1'b0;
    hold_rose = 1'b0;
    for (int k = 0; k < 200; k++) begin
      @(posedge ctl_clk);
      #1;
      hold_rose |= tile_hold;
    end
    check(hold_rose && !tile_hold && lock, "reload empty point searched under tile_hold");
    check(pol, "reload second point in pol 1");
    table_check("reload point 1", 1, 1'b1);

    // Back to point 0 from its entry, with the order watched
    freeze = 1'b1;
    cycles(3);
    search_line(200.0, 12.0, 0.5, 0.0, -4.8, -10.8, 5.0);
    dvfs_point = 2'd0;
    cycles(3);
    jump_errors   = 0;
    flip_errors   = 0;
    walk_errors   = 0;
    @(negedge ctl_clk);
    freeze        = 1'b0;
    release_cycle = ctl_cycle();
    relock        = -1;
    hold_rose     = 1'b0;
    cleared       = 1'b0;
    for (int k = 0; k < 60; k++) begin
      @(posedge ctl_clk);
      #1;
      hold_rose |= tile_hold;
      cleared   |= !lock;
      if (cleared && lock && relock < 0)
        relock = ctl_cycle() - release_cycle;
    end
    $display("reload: relock %0d ctl cycles after freeze falls, pol %0d, coarse %0d, skew %0.2f ps",
             relock, pol, $countones(coarse), rise_skew());
    check(!hold_rose, "reload keeps tile_hold low");
    check(relock > 0 && relock <= 25, "reload relock within 25 cycles");
    check(!pol, "reload pol restored");
    check(jump_errors == 0 && flip_errors == 0 && walk_errors == 0, "reload order");
    check(magnitude(rise_skew()) <= SKEW_WINDOW, "reload rise skew");
    check(!loss_of_lock && !out_of_range, "reload no flags");
  endtask

  // A first lock in fallback leaves no fall offset, so double-edge searches.
  task automatic fallback_entry_case();
    logic [15:0] data;
    bit          hold_rose;
    search_line(200.0, 12.0, 0.5, 0.0, -16.8, -22.8, 5.0);
    reset_only();
    cycles(2);
    write_register(CONTROL, 16'h0001);
    cycles(200);
    check(lock, "fallback_entry locked in fallback");
    read_register(TABLE_FINE, data);
    check(!data[15], "fallback_entry no fall offset stored");
    write_register(CONTROL, 16'h0000);
    hold_rose = 1'b0;
    for (int k = 0; k < 200; k++) begin
      @(posedge ctl_clk);
      #1;
      hold_rose |= tile_hold;
    end
    read_register(TABLE_FINE, data);
    check(hold_rose && lock, "fallback_entry double-edge searched afresh");
    check(data[15], "fallback_entry fall offset stored by double-edge lock");
  endtask

  // Codes hold while freeze is high.
  task automatic freeze_case();
    logic [6:0] rise_held;
    bit         still;
    line(1.0, 16, 8, 64, 64, -20.0, -8.0, 0.0);
    start(8, 16, 1'b0, 64, 64);
    cycles(60);
    freeze = 1'b1;
    cycles(3);
    rise_held   = rise;
    rise_offset = rise_offset - 10.0;
    still       = 1'b1;
    for (int k = 0; k < 20; k++) begin
      @(posedge ctl_clk);
      #1;
      still &= rise == rise_held;
    end
    check(still && !loss_of_lock, "freeze holds the codes");
    freeze = 1'b0;
    cycles(4);
    check(!lock, "freeze release clears lock");
    cycles(60);
    check(lock && magnitude(rise_skew()) <= SKEW_WINDOW, "freeze relock after release");
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // rst_n starts high, so the first reset falls on a risen synchronizer
    cycles(3);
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
    drift_case();
    fallback_case();
    register_case();
    search_case("search_pol0", 200.0, 12.0, 0.5,  -4.8, 5.0, 1'b0);
    search_case("search_first_pol1", 200.0, 12.0, 0.5, -58.8, 5.0, 1'b1);
    search_case("search_flip", 200.0, 12.0, 0.5,  94.0, 5.0, 1'b1);
    search_case("search_3g2",  312.0, 18.0, 1.0,  40.0, 5.0, 1'b0);
    count_case("count_low_ratio",  31.25, 0.5);
    count_case("count_high_ratio", 12.9,  0.44);
    search_fail_case();
    landing_case();
    reload_case();
    fallback_entry_case();
    freeze_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
