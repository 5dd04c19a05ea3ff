// -----------------------------------------------------------------------------
// lubin_search.sv   period check, coarse scan, fine placement and step count
// -----------------------------------------------------------------------------

module lubin_search #(
  parameter int NC = 18,
  parameter int CW = 5
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic          resume,
  input  logic          abort,
  input  logic          hold,
  input  logic          double_edge,
  input  logic          pol,
  input  logic          rise_late,
  input  logic          fall_late,
  input  logic [CW-1:0] coarse_code,
  input  logic [6:0]    rise,
  input  logic [6:0]    fall,

  output logic          counting,
  output logic          resumable,
  output logic          load,
  output logic [CW-1:0] coarse_next,
  output logic [6:0]    rise_next,
  output logic [6:0]    fall_next,
  output logic          flip,
  output logic          done,
  output logic [6:0]    step,
  output logic          fail
);

  localparam logic [CW-1:0] COARSE_LOW  = CW'(1);
  localparam logic [CW-1:0] COARSE_MID  = CW'(NC / 2 - 1);
  localparam logic [CW-1:0] COARSE_HIGH = CW'(NC - 2);
  localparam logic [CW-1:0] COARSE_LAST = CW'(NC - 1);
  localparam logic [6:0]    FINE_MID    = 7'd64;
  localparam logic [6:0]    FINE_HIGH   = 7'd126;

  // Probes at consecutive coarse codes over which neither detector's vote
  // changes, that set out_of_range before the scan. The rise detector's vote
  // turns where a tile edge crosses the reference rising edge and the fall
  // detector's where one crosses the falling edge, so the longest run with
  // neither turning is about the shorter phase of the reference, less the
  // path's pulse-width distortion. 14 probes span 13 coarse steps, at least
  // 167 ps on the fastest line (12.87 ps a step at ff, 0.735 V, -40 C):
  // more than that phase anywhere in range (at most 156 ps, at 3.2 GHz and
  // 50 % input) and less than at 2.5 GHz (172 to 200 ps over 45 to 55 %
  // input with up to 8 ps of distortion).
  localparam logic [3:0]    RUN_LIMIT   = 4'd14;

  typedef enum logic [1:0] {
    SEARCH_IDLE  = 2'd0,
    SEARCH_SCAN  = 2'd1,
    SEARCH_FINE  = 2'd2,
    SEARCH_SWEEP = 2'd3
  } search_t;

  search_t       state;
  logic [1:0]    settle;
  logic          scan_pol;
  logic          second_pass;
  logic [CW-1:0] scan_low;
  logic [CW-1:0] scan_high;
  logic          low_late;
  logic          high_late;
  logic          scan_up;
  logic [2:0]    bit_index;
  logic          second;
  logic          have_first;
  logic          moved;
  logic          second_up;
  logic [6:0]    first_fine;
  logic [6:0]    first_fall;
  logic [3:0]    run;
  logic          run_rise;
  logic          run_fall;

  // Next values, decided at a vote or a resume
  search_t       state_next;
  logic          scan_pol_next;
  logic          second_pass_next;
  logic [CW-1:0] scan_low_next;
  logic [CW-1:0] scan_high_next;
  logic          low_late_next;
  logic          high_late_next;
  logic          scan_up_next;
  logic [2:0]    bit_index_next;
  logic          second_next;
  logic          have_first_next;
  logic          moved_next;
  logic          second_up_next;
  logic [6:0]    first_fine_next;
  logic [6:0]    first_fall_next;
  logic [3:0]    run_next;
  logic          run_rise_next;
  logic          run_fall_next;

  logic          vote;
  logic          busy;
  logic          going_on;

  assign busy     = state != SEARCH_IDLE;
  assign counting = state == SEARCH_FINE;
  assign going_on = resume && resumable && !busy && !start && !abort;

  // The word that a vote reads was registered one edge after the cycle that
  // it samples, and the first edges through a new code still carry the old
  // delay. A probe therefore waits two edges and votes at the third.
  assign vote     = busy && settle == 2'd2 && !hold && !abort;

  // ---------------------------------------------------------------------------
  // Successive approximation of both fine codes
  // ---------------------------------------------------------------------------

  // Present bit resolved by each detector, next bit set on trial
  logic [6:0] rise_trial;
  logic [6:0] fall_trial;

  always_comb begin
    rise_trial = rise;
    fall_trial = fall;
    if (rise_late)
      rise_trial[bit_index] = 1'b0;
    if (fall_late)
      fall_trial[bit_index] = 1'b0;
    if (bit_index != 3'd0) begin
      rise_trial[bit_index - 3'd1] = 1'b1;
      fall_trial[bit_index - 3'd1] = 1'b1;
    end
  end

  // A finished code sits just below its lock point. Codes 0, 126 and 127
  // leave no room for the toggle in lock, so they count as past an end.
  logic rise_low;
  logic rise_high;
  logic fall_low;
  logic fall_high;
  logic fits;
  logic go_up;
  logic go_down;
  logic blocked;

  assign rise_low  = rise_trial == '0;
  assign rise_high = rise_trial >= FINE_HIGH;
  assign fall_low  = double_edge && fall_trial == '0;
  assign fall_high = double_edge && fall_trial >= FINE_HIGH;
  assign fits      = !(rise_low || rise_high || fall_low || fall_high);
  assign go_up     = rise_high || fall_high;
  assign go_down   = rise_low || fall_low;

  // The codes need opposite coarse moves, the walk would turn back, or it
  // would leave the inner span
  assign blocked = (go_up && go_down) || (moved && go_up != second_up)
                || (go_up && coarse_code == COARSE_HIGH)
                || (go_down && coarse_code == COARSE_LOW);

  logic [6:0] difference;
  logic       keep_second;

  assign difference  = first_fine - rise_trial;
  assign keep_second = fits && rise_trial[6] != rise_trial[5]
                    && coarse_code != '0 && coarse_code != COARSE_LAST;

  // ---------------------------------------------------------------------------
  // Scan order
  // ---------------------------------------------------------------------------

  // The scan starts in the middle of the inner span and widens it by one
  // code a probe, the sides in turn, so that the first transition found is
  // the one nearest the middle and leaves the most line for drift. Each new
  // probe is compared with the probe next to it on the inner side, and the
  // middle probe, which opens a pass, counts as a lower one.
  logic first_probe;
  logic side_up;
  logic neighbour_late;
  logic upper_late;

  assign first_probe    = state == SEARCH_SCAN && coarse_code == COARSE_MID;
  assign side_up        = scan_up && !first_probe;
  assign neighbour_late = scan_up ? high_late : low_late;
  assign upper_late     = scan_up ? rise_late : low_late;

  // ---------------------------------------------------------------------------
  // Decision at each vote
  // ---------------------------------------------------------------------------

  logic          probe_load;
  logic [CW-1:0] probe_coarse;
  logic [6:0]    probe_rise;
  logic [6:0]    probe_fall;
  logic          want_pol;
  logic          scan_on;
  logic          room_low;
  logic          room_high;
  logic          widen_up;
  logic          candidate;
  logic [CW-1:0] candidate_at;

  always_comb begin
    state_next       = state;
    scan_pol_next    = scan_pol;
    second_pass_next = second_pass;
    scan_low_next    = scan_low;
    scan_high_next   = scan_high;
    low_late_next    = low_late;
    high_late_next   = high_late;
    scan_up_next     = scan_up;
    bit_index_next   = bit_index;
    second_next      = second;
    have_first_next  = have_first;
    moved_next       = moved;
    second_up_next   = second_up;
    first_fine_next  = first_fine;
    first_fall_next  = first_fall;
    run_next         = run;
    run_rise_next    = run_rise;
    run_fall_next    = run_fall;

    probe_load   = 1'b0;
    probe_coarse = coarse_code;
    probe_rise   = rise_trial;
    probe_fall   = fall_trial;
    want_pol     = pol;
    done         = 1'b0;
    fail         = 1'b0;
    scan_on      = 1'b0;
    room_low     = 1'b0;
    room_high    = 1'b0;
    widen_up     = 1'b0;
    candidate    = 1'b0;
    candidate_at = scan_up ? coarse_code - CW'(1) : coarse_code;

    if (vote) begin
      case (state)

        // Period check, in the double-edge mode only: one probe per coarse
        // code from 0 up at mid-span fine codes, in the polarity that the
        // search starts in
        SEARCH_SWEEP: begin
          run_next      = (coarse_code == '0 || rise_late != run_rise || fall_late != run_fall)
                        ? 4'd1 : run + 4'd1;
          run_rise_next = rise_late;
          run_fall_next = fall_late;
          probe_rise    = FINE_MID;
          probe_fall    = FINE_MID;
          if (run_next == RUN_LIMIT) begin
            state_next = SEARCH_IDLE;
            fail       = 1'b1;
          end else if (coarse_code == COARSE_LAST) begin
            state_next   = SEARCH_SCAN;
            probe_load   = 1'b1;
            probe_coarse = COARSE_MID;
          end else begin
            probe_load   = 1'b1;
            probe_coarse = coarse_code + CW'(1);
          end
        end

        // One probe per coarse code at mid-span fine codes
        SEARCH_SCAN: begin
          if (first_probe) begin
            scan_low_next  = coarse_code;
            scan_high_next = coarse_code;
            low_late_next  = rise_late;
            high_late_next = rise_late;
          end else if (scan_up) begin
            scan_high_next = coarse_code;
            high_late_next = rise_late;
          end else begin
            scan_low_next  = coarse_code;
            low_late_next  = rise_late;
          end
          if (!first_probe && rise_late != neighbour_late
              && (upper_late || !second_pass)) begin
            // Early to late with rising code is a lock point of the scan's
            // polarity, late to early one of the other, which only the first
            // pass takes
            candidate = 1'b1;
            want_pol  = upper_late ? scan_pol : !scan_pol;
          end else begin
            scan_on = 1'b1;
          end
        end

        SEARCH_FINE: begin
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            probe_load     = 1'b1;
          end else if (second) begin
            // Start where the rise code sits in the middle half of its span
            done       = 1'b1;
            probe_load = 1'b1;
            state_next = SEARCH_IDLE;
            if (!keep_second) begin
              probe_rise   = first_fine;
              probe_fall   = first_fall;
              probe_coarse = second_up ? coarse_code - CW'(1) : coarse_code + CW'(1);
            end
          end else if (fits && have_first) begin
            done       = 1'b1;
            probe_load = 1'b1;
            state_next = SEARCH_IDLE;
          end else if (fits) begin
            // Count the coarse step at the neighbour on the rise code's side
            first_fine_next = rise_trial;
            first_fall_next = fall_trial;
            second_next     = 1'b1;
            second_up_next  = rise_trial[6];
            bit_index_next  = 3'd6;
            probe_load      = 1'b1;
            probe_rise      = FINE_MID;
            probe_fall      = FINE_MID;
            probe_coarse    = rise_trial[6] ? coarse_code + CW'(1) : coarse_code - CW'(1);
          end else if (blocked) begin
            scan_on = 1'b1;
          end else begin
            // Walk toward the code that is past its end
            have_first_next = !rise_low && !rise_high;
            first_fine_next = rise_trial;
            moved_next      = 1'b1;
            second_up_next  = go_up;
            bit_index_next  = 3'd6;
            probe_load      = 1'b1;
            probe_rise      = FINE_MID;
            probe_fall      = FINE_MID;
            probe_coarse    = go_up ? coarse_code + CW'(1) : coarse_code - CW'(1);
          end
        end

        default: state_next = SEARCH_IDLE;
      endcase
    end else if (going_on) begin
      scan_on = 1'b1;
    end

    // Fine search at the lower code of a transition
    if (candidate) begin
      state_next      = SEARCH_FINE;
      bit_index_next  = 3'd6;
      second_next     = 1'b0;
      have_first_next = 1'b0;
      moved_next      = 1'b0;
      probe_load      = 1'b1;
      probe_coarse    = candidate_at;
      probe_rise      = FINE_MID;
      probe_fall      = FINE_MID;
    end

    // Next scan probe in the scan's polarity, then the second pass in the
    // other one from the middle again, then out of range. A fine search
    // leaves the extents of the last scan vote alone.
    if (scan_on) begin
      room_low  = scan_low_next != COARSE_LOW;
      room_high = scan_high_next != COARSE_HIGH;
      widen_up  = room_high && (!side_up || !room_low);
      probe_rise = FINE_MID;
      probe_fall = FINE_MID;
      if (room_low || room_high) begin
        state_next   = SEARCH_SCAN;
        want_pol     = scan_pol;
        probe_load   = 1'b1;
        scan_up_next = widen_up;
        probe_coarse = widen_up ? scan_high_next + CW'(1) : scan_low_next - CW'(1);
      end else if (!second_pass) begin
        state_next       = SEARCH_SCAN;
        scan_pol_next    = !scan_pol;
        second_pass_next = 1'b1;
        want_pol         = !scan_pol;
        probe_load       = 1'b1;
        probe_coarse     = COARSE_MID;
      end else begin
        state_next = SEARCH_IDLE;
        fail       = 1'b1;
      end
    end

    flip = !start && probe_load && want_pol != pol;
  end

  assign step        = second_up ? difference : 7'd0 - difference;
  assign load        = start || probe_load;
  // The fallback mode has no fall votes, and the rise votes alone can stay
  // equal for 171.9 ps at 3.2 GHz, so the search there starts with the scan
  assign coarse_next = start ? (double_edge ? '0 : COARSE_MID) : probe_coarse;
  assign rise_next   = start ? FINE_MID : probe_rise;
  assign fall_next   = start ? FINE_MID : probe_fall;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SEARCH_IDLE;
      settle    <= '0;
      resumable <= 1'b0;
    end else if (start) begin
      if (double_edge)
        state <= SEARCH_SWEEP;
      else
        state <= SEARCH_SCAN;
      settle    <= '0;
      resumable <= 1'b1;
    end else if (abort) begin
      state     <= SEARCH_IDLE;
      settle    <= '0;
      resumable <= 1'b0;
    end else if (vote || going_on) begin
      state     <= state_next;
      settle    <= '0;
      resumable <= !fail;
    end else if (busy && !hold && settle != 2'd2) begin
      settle <= settle + 2'd1;
    end
  end

  // Scan and count registers are written before they are read in every
  // search, so they carry no reset and map onto the non-inverting flop.
  always_ff @(posedge clk) begin
    if (start) begin
      scan_pol    <= pol;
      second_pass <= 1'b0;
    end else if (vote || going_on) begin
      scan_pol    <= scan_pol_next;
      second_pass <= second_pass_next;
      scan_low    <= scan_low_next;
      scan_high   <= scan_high_next;
      low_late    <= low_late_next;
      high_late   <= high_late_next;
      scan_up     <= scan_up_next;
      bit_index   <= bit_index_next;
      second      <= second_next;
      have_first  <= have_first_next;
      moved       <= moved_next;
      second_up   <= second_up_next;
      first_fine  <= first_fine_next;
      first_fall  <= first_fall_next;
      run         <= run_next;
      run_rise    <= run_rise_next;
      run_fall    <= run_fall_next;
    end
  end

endmodule
