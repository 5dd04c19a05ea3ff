// -----------------------------------------------------------------------------
// lubin_ctrl.sv   deskew loop controller on the divided reference
// -----------------------------------------------------------------------------

module lubin_ctrl #(
  parameter int NC = 18
) (
  input  logic          ctl_clk,
  input  logic          rst_n,

  input  logic [7:0]    word_rise,
  input  logic [7:0]    word_fall,

  input  logic [1:0]    dvfs_point,
  input  logic          freeze,

  input  logic          reg_write,
  input  logic [3:0]    reg_addr,
  input  logic [15:0]   reg_wdata,
  output logic [15:0]   reg_rdata,

  output logic          pol,
  output logic [NC-1:0] coarse,
  output logic [6:0]    rise,
  output logic [6:0]    fall,
  output logic [126:0]  rise_t,
  output logic [126:0]  fall_t,
  output logic          fall_enable,
  output logic          tile_hold,
  output logic          lock,
  output logic          loss_of_lock,
  output logic          out_of_range
);

  localparam int            CW          = $clog2(NC);
  localparam logic [CW-1:0] COARSE_LAST = CW'(NC - 1);
  localparam logic [6:0]    FINE_TOP    = 7'd127;

  // Register map
  localparam logic [3:0] ADDR_CONTROL     = 4'd0;
  localparam logic [3:0] ADDR_STATUS      = 4'd1;
  localparam logic [3:0] ADDR_CODE_COARSE = 4'd2;
  localparam logic [3:0] ADDR_CODE_FINE   = 4'd3;
  localparam logic [3:0] ADDR_STEP_RISE   = 4'd12;
  localparam logic [3:0] ADDR_STEP_FALL   = 4'd13;

  // Reset values
  localparam logic [CW-1:0] RESET_COARSE = CW'(8);
  localparam logic [6:0]    RESET_FINE   = 7'd64;

  // Fine line leg polarity. Line k of a code carries code > k, inverted where
  // the line drives an NMOS leg (set bits), whose pin is low to switch it on.
  localparam logic [126:0]  RISE_NMOS_LEGS = {1'b0, {63{2'b10}}};
  localparam logic [126:0]  FALL_NMOS_LEGS = {1'b1, {63{2'b01}}};

  // SEQ_COUNT is only reported in STATUS while the search places the fine
  // codes and counts the coarse step. The sequencer itself stays in
  // SEQ_SEARCH until the search is done.
  typedef enum logic [3:0] {
    SEQ_WAIT   = 4'd0,
    SEQ_TRACK  = 4'd1,
    SEQ_SEARCH = 4'd2,
    SEQ_COUNT  = 4'd3,
    SEQ_RELOAD = 4'd4,
    SEQ_HALT   = 4'd5
  } seq_t;

  logic [1:0]    reset_sync;
  logic          reset_n;

  seq_t          seq;
  seq_t          seq_next;
  logic [1:0]    wait_count;

  logic          mode;
  logic [1:0]    point;
  logic          frozen;
  logic          freeze_sync;
  logic [1:0]    point_sync;

  logic [CW-1:0] coarse_code;
  logic [CW-1:0] coarse_next;
  logic          pol_next;
  logic [6:0]    rise_next;
  logic [6:0]    fall_next;
  logic          blank;
  logic          blank_first;
  logic [2:0]    stuck_count;
  logic [NC-1:0] coarse_off;

  // ---------------------------------------------------------------------------
  // Reset synchronizer
  // ---------------------------------------------------------------------------

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // A write while the synchronizer still holds the registers cannot land, so
  // it is flagged in STATUS until a CONTROL write clears it. A write while
  // rst_n itself is low is not flagged.
  logic write_refused;

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n)
      write_refused <= 1'b0;
    else if (reg_write && !reset_n)
      write_refused <= 1'b1;
    else if (reg_write && reg_addr == ADDR_CONTROL && reg_wdata[3])
      write_refused <= 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Register writes
  // ---------------------------------------------------------------------------

  logic write_control;
  logic write_coarse;
  logic write_fine;
  logic write_step_rise;
  logic write_step_fall;
  logic restart;
  logic clear_loss;
  logic mode_change;
  logic mode_now;
  logic preset;

  assign write_control   = reg_write && reg_addr == ADDR_CONTROL;
  assign write_coarse    = reg_write && reg_addr == ADDR_CODE_COARSE;
  assign write_fine      = reg_write && reg_addr == ADDR_CODE_FINE;
  assign write_step_rise = reg_write && reg_addr == ADDR_STEP_RISE;
  assign write_step_fall = reg_write && reg_addr == ADDR_STEP_FALL;
  assign restart         = write_control && reg_wdata[1];
  assign clear_loss      = write_control && reg_wdata[2];
  assign mode_change     = write_control && reg_wdata[0] != mode;
  assign mode_now        = write_control ? reg_wdata[0] : mode;
  // A count write moves no code, so tracking goes on through it
  assign preset          = !restart && (write_coarse || write_fine);

  // ---------------------------------------------------------------------------
  // DVFS inputs
  // ---------------------------------------------------------------------------

  lubin_sync #(.WIDTH(3)) dvfs_sync (
    .clk   (ctl_clk),
    .rst_n (reset_n),
    .in    ({freeze, dvfs_point}),
    .out   ({freeze_sync, point_sync})
  );

  logic release_freeze;
  logic point_change;
  logic reload_request;

  assign release_freeze = frozen && !freeze_sync;
  assign point_change   = !freeze_sync && point_sync != point;
  // A mode change under freeze waits for the release, which reloads anyway.
  assign reload_request = !restart && !preset && !freeze_sync && seq != SEQ_WAIT
                       && (release_freeze || mode_change || point_change);

  // ---------------------------------------------------------------------------
  // Stored codes
  // ---------------------------------------------------------------------------

  logic          store;
  logic [1:0]    load_point;
  logic          load_valid;
  logic [CW-1:0] load_coarse;
  logic          load_pol;
  logic [6:0]    load_rise;
  logic [6:0]    load_fall;
  logic          load_offset_valid;
  logic          entry_usable;
  logic          reload_start;
  logic          search_restart;
  logic [15:0]   table_data;

  assign load_point     = reload_request ? point_sync : point;
  assign entry_usable   = load_valid && (mode_now || load_offset_valid);
  assign reload_start   = reload_request && entry_usable;
  assign search_restart = reload_request && !entry_usable;

  lubin_table #(.CW(CW)) code_table (
    .clk               (ctl_clk),
    .rst_n             (reset_n),
    .store             (store),
    .store_point       (point),
    .double_edge       (!mode),
    .coarse_code       (coarse_code),
    .pol               (pol),
    .rise              (rise),
    .fall              (fall),
    .load_point        (load_point),
    .load_valid        (load_valid),
    .load_coarse       (load_coarse),
    .load_pol          (load_pol),
    .load_rise         (load_rise),
    .load_fall         (load_fall),
    .load_offset_valid (load_offset_valid),
    .read_address      ({reg_addr[3], reg_addr[1:0]}),
    .read_data         (table_data)
  );

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  logic          rise_early;
  logic          fall_early;
  logic          search_start;
  logic          search_resume;
  logic          search_abort;
  logic          search_counting;
  logic          search_resumable;
  logic          search_load;
  logic [CW-1:0] search_coarse;
  logic [6:0]    search_rise;
  logic [6:0]    search_fall;
  logic          search_flip;
  logic          search_done;
  logic [6:0]    search_step;
  logic          search_fail;
  logic          wait_done;
  logic          pinned;

  // A code pinned in acquisition sends the search on past the transition
  // that it was placed at. Without a search to go on with (after a
  // preset) a new search starts.
  assign wait_done     = seq == SEQ_WAIT && !freeze_sync && wait_count == 2'd3;
  assign search_start  = !restart && !preset
                      && (wait_done || search_restart || (pinned && !search_resumable));
  assign search_resume = pinned && search_resumable;
  assign search_abort  = restart || preset || reload_start;

  lubin_search #(.NC(NC), .CW(CW)) search (
    .clk         (ctl_clk),
    .rst_n       (reset_n),
    .start       (search_start),
    .resume      (search_resume),
    .abort       (search_abort),
    .hold        (freeze_sync),
    .double_edge (!mode),
    .pol         (pol),
    .rise_late   (!rise_early),
    .fall_late   (!fall_early),
    .coarse_code (coarse_code),
    .rise        (rise),
    .fall        (fall),
    .counting    (search_counting),
    .resumable   (search_resumable),
    .load        (search_load),
    .coarse_next (search_coarse),
    .rise_next   (search_rise),
    .fall_next   (search_fall),
    .flip        (search_flip),
    .done        (search_done),
    .step        (search_step),
    .fail        (search_fail)
  );

  // ---------------------------------------------------------------------------
  // Step counts
  // ---------------------------------------------------------------------------

  logic [6:0] rise_lower_step;
  logic [6:0] rise_upper_step;
  logic [6:0] fall_lower_step;
  logic [6:0] fall_upper_step;
  logic       steps_clear;

  logic       tracking;
  logic       track;
  logic       handoff;
  logic       shift_up;
  logic       shift_down;
  logic       rise_raise, rise_lower, rise_four, rise_settled, rise_runaway;
  logic       fall_raise, fall_lower, fall_four, fall_settled, fall_runaway;

  assign steps_clear = restart || preset || reload_request || search_start || search_resume;

  lubin_steps rise_steps (
    .clk         (ctl_clk),
    .rst_n       (reset_n),
    .seed        (search_done),
    .seed_count  (search_step),
    .write       (write_step_rise),
    .wdata       ({reg_wdata[14:8], reg_wdata[6:0]}),
    .clear       (steps_clear),
    .handoff     (handoff),
    .handoff_up  (shift_up),
    .raise       (rise_raise),
    .lower       (rise_lower),
    .four_step   (rise_four),
    .lower_count (rise_lower_step),
    .upper_count (rise_upper_step)
  );

  lubin_steps fall_steps (
    .clk         (ctl_clk),
    .rst_n       (reset_n),
    .seed        (search_done),
    .seed_count  (search_step),
    .write       (write_step_fall),
    .wdata       ({reg_wdata[14:8], reg_wdata[6:0]}),
    .clear       (steps_clear),
    .handoff     (handoff),
    .handoff_up  (shift_up),
    .raise       (fall_raise),
    .lower       (fall_lower),
    .four_step   (fall_four),
    .lower_count (fall_lower_step),
    .upper_count (fall_upper_step)
  );

  // ---------------------------------------------------------------------------
  // Coarse hand-off
  // ---------------------------------------------------------------------------

  logic double_edge;
  logic rise_top, rise_bottom, fall_top, fall_bottom;
  logic at_top;
  logic at_bottom;
  logic want_up;
  logic want_down;
  logic room_up;
  logic room_down;
  logic stuck;
  logic stuck_move;
  logic pushed;
  logic placed;

  assign double_edge = !mode;
  assign tracking    = seq == SEQ_TRACK && !freeze_sync && !restart && !preset
                    && !reload_request;

  assign rise_top    = rise == FINE_TOP;
  assign rise_bottom = rise == '0;
  assign fall_top    = double_edge && fall == FINE_TOP;
  assign fall_bottom = double_edge && fall == '0;

  assign at_top    = rise_top || fall_top;
  assign at_bottom = rise_bottom || fall_bottom;
  assign want_up   = at_top && !at_bottom;
  assign want_down = at_bottom && !at_top;

  // Each code must keep more than its own count of space, or the next
  // cycle would hand the coarse unit straight back.
  assign room_up   = rise > rise_upper_step && (!double_edge || fall > fall_upper_step);
  assign room_down = ~rise > rise_lower_step && (!double_edge || ~fall > fall_lower_step);

  // Tracking hands off over the whole line. The search holds only the inner
  // span, so codes 0 and 17 are the spare step at each end for drift.
  assign shift_up   = want_up   && coarse_code != COARSE_LAST && room_up   && !placed;
  assign shift_down = want_down && coarse_code != '0          && room_down && !placed;

  assign handoff = tracking && !blank && (shift_up || shift_down);
  assign stuck   = (at_top || at_bottom) && !shift_up && !shift_down;

  assign stuck_move = stuck && (rise_raise || rise_lower || fall_raise || fall_lower);
  assign pushed     = stuck && ((rise_top && rise_raise) || (rise_bottom && rise_lower)
                             || (fall_top && fall_raise) || (fall_bottom && fall_lower));

  // The votes that follow a four-step move to the end are stale, so the
  // fourth push decides.
  assign pinned = tile_hold && pushed && stuck_count >= 3'd3;

  // Until the first lock after a search, a code at its end does not hand
  // off. The search left both codes inside their spans, so only the
  // overshoot of acquisition reaches an end there, and a code pushed on
  // against it sends the search on.
  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n)
      placed <= 1'b0;
    else if (search_done)
      placed <= 1'b1;
    else if (store || restart || preset || reload_request || search_start || search_resume)
      placed <= 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Gears
  // ---------------------------------------------------------------------------

  logic runaway;
  logic clear_gears;
  logic restart_one;
  logic reload_done;
  logic lock_next;
  logic lock_clear;

  assign track       = tracking && !blank && !handoff;
  assign runaway     = rise_runaway || fall_runaway;
  // A hand-off before lock lands on a count that may not have been corrected
  // yet, so both codes acquire again from four steps. The search leaves
  // each code within one step of its lock point, so tracking after it starts
  // at one step, as after a reload.
  assign clear_gears = restart || preset || reload_request || search_start || search_resume
                    || search_done || reload_done || runaway || (handoff && !lock);
  assign restart_one = search_done || reload_done;

  lubin_gear rise_gear (
    .clk         (ctl_clk),
    .rst_n       (reset_n),
    .word        (word_rise),
    .track       (track),
    .restart     (clear_gears),
    .restart_one (restart_one),
    .count_runs  (lock),
    .handoff     (handoff),
    .early       (rise_early),
    .raise       (rise_raise),
    .lower       (rise_lower),
    .four_step   (rise_four),
    .settled     (rise_settled),
    .runaway     (rise_runaway)
  );

  lubin_gear fall_gear (
    .clk         (ctl_clk),
    .rst_n       (reset_n),
    .word        (word_fall),
    .track       (track && double_edge),
    .restart     (clear_gears),
    .restart_one (restart_one),
    .count_runs  (lock),
    .handoff     (handoff),
    .early       (fall_early),
    .raise       (fall_raise),
    .lower       (fall_lower),
    .four_step   (fall_four),
    .settled     (fall_settled),
    .runaway     (fall_runaway)
  );

  assign lock_clear = clear_gears || mode_change;
  assign lock_next  = lock_clear ? 1'b0
                    : freeze_sync ? lock
                    : seq == SEQ_TRACK && rise_settled && (mode || fall_settled);
  assign store      = lock_next && !lock;

  // ---------------------------------------------------------------------------
  // Code updates
  // ---------------------------------------------------------------------------

  // Saturating add or subtract shared by tracking and hand-off
  function automatic logic [6:0] offset(input logic [6:0] code,
                                        input logic [6:0] amount,
                                        input logic       add);
    logic [7:0] sum;
    sum = add ? {1'b0, code} + {1'b0, amount} : {1'b0, code} - {1'b0, amount};
    return sum[7] ? {7{add}} : sum[6:0];
  endfunction

  // One step of a reload walk, at most 16 codes. A gap of more than 16
  // changes only the upper bits, so those alone are stepped.
  function automatic logic [6:0] walk(input logic [6:0] code, input logic [6:0] target,
                                      input logic [7:0] gap);
    if (gap[7] ? gap >= 8'hf0 : gap <= 8'h10)
      return target;
    return {code[6:4] + (gap[7] ? 3'b111 : 3'b001), code[3:0]};
  endfunction

  logic [6:0]    rise_amount;
  logic [6:0]    fall_amount;
  logic [6:0]    rise_moved;
  logic [6:0]    fall_moved;
  logic          walking;
  logic          walk_flip;
  logic [6:0]    fall_target;
  logic [7:0]    rise_gap;
  logic [7:0]    fall_gap;
  logic [CW:0]   coarse_gap;
  logic          coarse_up;
  logic [CW-1:0] coarse_stepped;
  logic [CW-1:0] preset_coarse;

  assign preset_coarse = (reg_wdata[4:0] > 5'(NC - 1)) ? COARSE_LAST : CW'(reg_wdata[4:0]);

  assign rise_amount = handoff ? (shift_up ? rise_upper_step : rise_lower_step)
                               : (rise_four ? 7'd4 : 7'd1);
  assign fall_amount = handoff ? (shift_up ? fall_upper_step : fall_lower_step)
                               : (fall_four ? 7'd4 : 7'd1);
  assign rise_moved  = offset(rise, rise_amount, handoff ? shift_down : rise_raise);
  assign fall_moved  = offset(fall, fall_amount, handoff ? shift_down : fall_raise);

  // Reload walk, from the request onwards. The fall code meets the rise
  // code before pol flips, so a flip never lands on a duty offset.
  assign walking     = reload_start || (seq == SEQ_RELOAD && !freeze_sync && !restart
                                        && !preset && !reload_request);
  assign fall_target = pol != load_pol ? rise : load_fall;
  assign rise_gap    = {1'b0, load_rise} - {1'b0, rise};
  assign fall_gap    = {1'b0, fall_target} - {1'b0, fall};
  assign coarse_gap  = {1'b0, load_coarse} - {1'b0, coarse_code};
  assign walk_flip   = pol != load_pol && fall_gap == '0;
  assign reload_done = seq == SEQ_RELOAD && walking && coarse_gap == '0
                    && pol == load_pol && rise_gap == '0 && (mode || fall_gap == '0);

  // Hand-off and reload share one coarse step
  assign coarse_up      = handoff ? shift_up : !coarse_gap[CW];
  assign coarse_stepped = coarse_up ? coarse_code + CW'(1) : coarse_code - CW'(1);

  always_comb begin
    coarse_next = coarse_code;
    pol_next    = pol;
    rise_next   = rise;
    fall_next   = fall;

    if (search_flip)
      pol_next = !pol;

    if (handoff) begin
      coarse_next = coarse_stepped;
      rise_next   = rise_moved;
      fall_next   = fall_moved;
    end else if (track) begin
      if (rise_raise || rise_lower)
        rise_next = rise_moved;
      if (fall_raise || fall_lower)
        fall_next = fall_moved;
    end

    // A search sent on to the next transition loads its codes in the cycle
    // that tracking pushes the pinned code, and the load wins
    if (search_load) begin
      coarse_next = search_coarse;
      rise_next   = search_rise;
      fall_next   = search_fall;
    end

    if (walking && !reload_done) begin
      if (coarse_gap != '0)
        coarse_next = coarse_stepped;

      fall_next = walk(fall, fall_target, fall_gap);
      if (walk_flip)
        pol_next = load_pol;
      else if (pol == load_pol)
        rise_next = walk(rise, load_rise, rise_gap);
    end

    if (write_coarse && !restart) begin
      coarse_next = preset_coarse;
      pol_next    = reg_wdata[15];
    end

    if (write_fine && !restart) begin
      rise_next = reg_wdata[6:0];
      fall_next = reg_wdata[14:8];
    end

    if (mode_now)
      fall_next = rise_next;
  end

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      coarse_code <= RESET_COARSE;
      coarse_off  <= ~NC'((1 << RESET_COARSE) - 1);
      pol         <= 1'b0;
      rise        <= RESET_FINE;
      fall        <= RESET_FINE;
      blank_first <= 1'b0;
      blank       <= 1'b0;
    end else begin
      coarse_code <= coarse_next;
      pol         <= pol_next;
      rise        <= rise_next;
      fall        <= fall_next;
      // The analog word register takes its word a controller cycle before
      // the vote, so both votes after a coarse move, a flip or a preset hold
      // decisions made with the old codes and are ignored.
      blank_first <= coarse_next != coarse_code || pol_next != pol || preset;
      blank       <= blank_first || coarse_next != coarse_code || pol_next != pol || preset;

      // Thermometer is registered so that no control bit glitches
      for (int k = 0; k < NC; k++)
        coarse_off[k] <= CW'(k) >= coarse_next;
    end
  end

  // The thermometer is held as the units switched off, so the kit's
  // inverting flop drives each port without an inverter.
  assign coarse = ~coarse_off;

  // ---------------------------------------------------------------------------
  // Fine thermometer outputs
  // ---------------------------------------------------------------------------

  function automatic logic [126:0] thermometer(input logic [6:0] code);
    logic [126:0] lines;
    for (int k = 0; k < 127; k++)
      lines[k] = code > 7'(k);
    return lines;
  endfunction

  logic [126:0] rise_t_n;
  logic [126:0] fall_t_n;
  logic         rise_t_clk;
  logic         fall_t_clk;

  // Each group is clocked only in a cycle that moves its code, so it needs
  // no hold multiplexer and draws no clock power while the code rests.
  lubin_clock_gate rise_t_gate (
    .clk       (ctl_clk),
    .enable    (rise_next != rise),
    .gated_clk (rise_t_clk)
  );

  lubin_clock_gate fall_t_gate (
    .clk       (ctl_clk),
    .enable    (fall_next != fall),
    .gated_clk (fall_t_clk)
  );

  // Decoded from the next codes, so the lines move at the same edge as the
  // binary codes and the loop latency is unchanged. The lines are held
  // inverted, as the coarse thermometer is, so the kit's inverting flop
  // drives each pin without an inverter.
  always_ff @(posedge rise_t_clk or negedge reset_n) begin
    if (!reset_n)
      rise_t_n <= ~(thermometer(RESET_FINE) ^ RISE_NMOS_LEGS);
    else
      rise_t_n <= ~(thermometer(rise_next) ^ RISE_NMOS_LEGS);
  end

  always_ff @(posedge fall_t_clk or negedge reset_n) begin
    if (!reset_n)
      fall_t_n <= ~(thermometer(RESET_FINE) ^ FALL_NMOS_LEGS);
    else
      fall_t_n <= ~(thermometer(fall_next) ^ FALL_NMOS_LEGS);
  end

  assign rise_t = ~rise_t_n;
  assign fall_t = ~fall_t_n;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_comb begin
    seq_next = seq;
    if (restart)
      seq_next = SEQ_WAIT;
    else if (preset)
      seq_next = SEQ_TRACK;
    else if (reload_start)
      seq_next = SEQ_RELOAD;
    else if (search_start)
      seq_next = SEQ_SEARCH;
    else if (search_done || reload_done)
      seq_next = SEQ_TRACK;
    else if (search_fail)
      seq_next = SEQ_HALT;
    else if (search_resume)
      seq_next = SEQ_SEARCH;
  end

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      seq        <= SEQ_WAIT;
      wait_count <= '0;
      mode       <= 1'b0;
      point      <= '0;
      frozen     <= 1'b0;
    end else begin
      seq    <= seq_next;
      frozen <= freeze_sync;

      if (restart || seq != SEQ_WAIT)
        wait_count <= '0;
      else if (!freeze_sync)
        wait_count <= wait_count + 2'd1;

      if (write_control)
        mode <= reg_wdata[0];

      // A preset after a frequency step stands for the reload of the new point
      if (seq == SEQ_WAIT || reload_request || preset)
        point <= point_sync;
    end
  end

  // ---------------------------------------------------------------------------
  // Flags
  // ---------------------------------------------------------------------------

  logic stuck_full;

  assign stuck_full = tracking && !tile_hold && stuck_move && stuck_count == 3'd7;

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      lock         <= 1'b0;
      tile_hold    <= 1'b1;
      loss_of_lock <= 1'b0;
      out_of_range <= 1'b0;
      stuck_count  <= '0;
    end else begin
      lock <= lock_next;

      if (restart || search_restart)
        tile_hold <= 1'b1;
      else if (store)
        tile_hold <= 1'b0;

      if (runaway && !freeze_sync)
        loss_of_lock <= 1'b1;
      else if (clear_loss)
        loss_of_lock <= 1'b0;

      if (restart || search_restart)
        out_of_range <= 1'b0;
      else if (search_fail || stuck_full)
        out_of_range <= 1'b1;

      if (restart || !stuck || !tracking)
        stuck_count <= '0;
      else if (stuck_move)
        stuck_count <= stuck_count + 3'd1;
    end
  end

  assign fall_enable = !mode;

  // ---------------------------------------------------------------------------
  // Read port
  // ---------------------------------------------------------------------------

  logic [3:0] state;

  assign state = (seq == SEQ_SEARCH && search_counting) ? SEQ_COUNT : seq;

  // Read data follows reg_addr combinationally, with no cycle of latency.
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_CONTROL:     reg_rdata[0]     = mode;
      ADDR_STATUS:      reg_rdata[12:0]  = {write_refused, reset_n, point, state, freeze_sync,
                                            tile_hold, out_of_range, loss_of_lock, lock};
      ADDR_CODE_COARSE: reg_rdata        = {pol, 10'd0, 5'(coarse_code)};
      ADDR_CODE_FINE:   reg_rdata        = {1'b0, fall, 1'b0, rise};
      ADDR_STEP_RISE:   reg_rdata        = {1'b0, rise_upper_step, 1'b0, rise_lower_step};
      ADDR_STEP_FALL:   reg_rdata        = {1'b0, fall_upper_step, 1'b0, fall_lower_step};
      4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
                        reg_rdata        = table_data;
      default:          reg_rdata        = '0;
    endcase
  end

endmodule
