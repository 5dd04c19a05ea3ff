// -----------------------------------------------------------------------------
// lubin_search.sv   coarse search and coarse step count
// -----------------------------------------------------------------------------

module lubin_search #(
  parameter int NC = 18,
  parameter int CW = 5
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic          abort,
  input  logic          hold,
  input  logic          late,
  input  logic [CW-1:0] coarse_code,
  input  logic [6:0]    rise,

  output logic          counting,
  output logic          load,
  output logic [CW-1:0] coarse_next,
  output logic [6:0]    rise_next,
  output logic          flip,
  output logic          done,
  output logic [6:0]    step,
  output logic          fail,
  output logic          pinned
);

  localparam int            SPAN        = NC - 3;
  localparam int            LEVELS      = $clog2(SPAN) - 1;
  localparam int            PROBES      = (1 << LEVELS) + 1;
  localparam logic [CW-1:0] COARSE_LOW  = CW'(1);
  localparam logic [CW-1:0] COARSE_HIGH = CW'(NC - 2);
  localparam logic [CW-1:0] COARSE_LAST = CW'(NC - 1);
  localparam logic [6:0]    FINE_MID    = 7'd64;
  localparam logic [6:0]    FINE_TOP    = 7'd127;

  typedef enum logic [1:0] {
    SEARCH_IDLE   = 2'd0,
    SEARCH_COARSE = 2'd1,
    SEARCH_BISECT = 2'd2,
    SEARCH_FINE   = 2'd3
  } search_t;

  search_t       state;
  logic [1:0]    settle;
  logic          other_tried;
  logic          low_late;
  logic [3:0]    probe;
  logic [CW-1:0] low;
  logic [CW-1:0] high;
  logic [2:0]    bit_index;
  logic          second;
  logic          second_up;
  logic [6:0]    first_fine;

  // Next values, decided at a vote
  search_t       state_next;
  logic          other_tried_next;
  logic          low_late_next;
  logic [3:0]    probe_next;
  logic [CW-1:0] low_next;
  logic [CW-1:0] high_next;
  logic [2:0]    bit_index_next;
  logic          second_next;
  logic          second_up_next;
  logic [6:0]    first_fine_next;

  logic          vote;
  logic          busy;

  assign busy     = state != SEARCH_IDLE;
  assign counting = state == SEARCH_FINE;

  // The word that a vote reads was registered one edge after the cycle that
  // it samples, and the first edges through a new code still carry the old
  // delay. A probe therefore waits two edges and votes at the third.
  assign vote     = busy && settle == 2'd2 && !hold && !abort;

  // ---------------------------------------------------------------------------
  // Probe points
  // ---------------------------------------------------------------------------

  // Probe k of the coarse search and its neighbours (side -1 and +1) on
  // the grid of its level. Probes 0 and 1 are the ends of the inner span,
  // then each level halves the spacing.
  function automatic int grid_point(input int k, input int side);
    int j;
    int level;
    int offset;
    if (k == 0)
      return 1;
    if (k == 1)
      return NC - 2;
    j     = k - 1;
    level = 1;
    while ((1 << level) <= j)
      level++;
    offset = j - (1 << (level - 1));
    return 1 + (((2 * offset + 1 + side) * SPAN) >> level);
  endfunction

  logic [CW-1:0] probe_rom [PROBES];
  logic [CW-1:0] below_rom [PROBES];
  logic [CW-1:0] above_rom [PROBES];

  for (genvar k = 0; k < PROBES; k++) begin : rom
    assign probe_rom[k] = CW'(grid_point(k, 0));
    assign below_rom[k] = CW'(grid_point(k, -1));
    assign above_rom[k] = CW'(grid_point(k, 1));
  end

  logic [CW-1:0] next_point;
  logic [CW-1:0] below_point;
  logic [CW-1:0] above_point;
  logic          last_probe;

  assign last_probe  = probe == 4'(PROBES - 1);
  assign next_point  = probe_rom[last_probe ? 4'd0 : probe + 4'd1];
  assign below_point = below_rom[probe];
  assign above_point = above_rom[probe];

  // ---------------------------------------------------------------------------
  // Decision at each vote
  // ---------------------------------------------------------------------------

  logic          probe_load;
  logic [CW-1:0] probe_coarse;
  logic [6:0]    probe_rise;
  logic          bracket;
  logic [6:0]    trial;
  logic [6:0]    difference;
  logic          keep_second;

  // Present bit resolved by the vote, next bit set on trial
  always_comb begin
    trial = rise;
    if (late)
      trial[bit_index] = 1'b0;
    if (bit_index != 3'd0)
      trial[bit_index - 3'd1] = 1'b1;
  end

  assign difference  = first_fine - trial;
  assign keep_second = trial[6] != trial[5] && coarse_code != '0 && coarse_code != COARSE_LAST;

  always_comb begin
    state_next       = state;
    other_tried_next = other_tried;
    low_late_next    = low_late;
    probe_next       = probe;
    low_next         = low;
    high_next        = high;
    bit_index_next   = bit_index;
    second_next      = second;
    second_up_next   = second_up;
    first_fine_next  = first_fine;

    probe_load   = 1'b0;
    probe_coarse = coarse_code;
    probe_rise   = rise;
    flip         = 1'b0;
    done         = 1'b0;
    fail         = 1'b0;
    pinned       = 1'b0;
    bracket      = 1'b0;

    if (vote) begin
      case (state)

        // Coarse probes, ends first, then halfway points
        SEARCH_COARSE: begin
          if (probe == 4'd0)
            low_late_next = late;

          if (probe != 4'd0 && late != low_late) begin
            // Keep the early-to-late side, which needs no flip
            low_next      = probe == 4'd1 ? COARSE_LOW  : low_late ? coarse_code : below_point;
            high_next     = probe == 4'd1 ? COARSE_HIGH : low_late ? above_point : coarse_code;
            low_late_next = probe == 4'd1 && low_late;
            bracket       = 1'b1;
          end else if (!last_probe || !other_tried) begin
            probe_next   = last_probe ? 4'd0 : probe + 4'd1;
            probe_load   = 1'b1;
            probe_coarse = next_point;
            if (last_probe) begin
              other_tried_next = 1'b1;
              flip             = 1'b1;
            end
          end else begin
            state_next = SEARCH_IDLE;
            fail       = 1'b1;
          end
        end

        SEARCH_BISECT: begin
          if (late == low_late)
            low_next = coarse_code;
          else
            high_next = coarse_code;
          bracket = 1'b1;
        end

        // Successive approximation of the rise lock point
        SEARCH_FINE: begin
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            probe_load     = 1'b1;
            probe_rise     = trial;
          end else if (!second && (trial == FINE_TOP || trial == '0)) begin
            // The lock point lies beyond this coarse code
            if ((trial == FINE_TOP && coarse_code == COARSE_HIGH)
                || (trial == '0 && coarse_code == COARSE_LOW)) begin
              state_next = SEARCH_IDLE;
              pinned     = 1'b1;
            end else begin
              bit_index_next = 3'd6;
              probe_load     = 1'b1;
              probe_rise     = FINE_MID;
              probe_coarse   = trial == FINE_TOP ? coarse_code + CW'(1)
                                                 : coarse_code - CW'(1);
            end
          end else if (!second) begin
            first_fine_next = trial;
            second_up_next  = trial[6];
            second_next     = 1'b1;
            bit_index_next  = 3'd6;
            probe_load      = 1'b1;
            probe_rise      = FINE_MID;
            probe_coarse    = trial[6] ? coarse_code + CW'(1) : coarse_code - CW'(1);
          end else begin
            // Start where the code sits in the middle half of its span
            done       = 1'b1;
            probe_load = 1'b1;
            state_next = SEARCH_IDLE;
            if (keep_second) begin
              probe_rise = trial;
            end else begin
              probe_rise   = first_fine;
              probe_coarse = second_up ? coarse_code - CW'(1) : coarse_code + CW'(1);
            end
          end
        end

        default: state_next = SEARCH_IDLE;
      endcase

      // Bisect the bracket, then count at its lower code
      if (bracket) begin
        if (high_next - low_next > CW'(1)) begin
          state_next   = SEARCH_BISECT;
          probe_load   = 1'b1;
          probe_coarse = CW'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
        end else begin
          state_next     = SEARCH_FINE;
          flip           = low_late_next;
          low_late_next  = 1'b0;
          second_next    = 1'b0;
          bit_index_next = 3'd6;
          probe_load     = 1'b1;
          probe_coarse   = low_next;
          probe_rise     = FINE_MID;
        end
      end
    end
  end

  assign step        = second_up ? difference : 7'd0 - difference;
  assign load        = start || probe_load;
  assign coarse_next = start ? COARSE_LOW : probe_coarse;
  assign rise_next   = start ? FINE_MID : probe_rise;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= SEARCH_IDLE;
      settle      <= '0;
      other_tried <= 1'b0;
      probe       <= '0;
    end else if (start) begin
      state       <= SEARCH_COARSE;
      settle      <= '0;
      other_tried <= 1'b0;
      probe       <= '0;
    end else if (abort) begin
      state  <= SEARCH_IDLE;
      settle <= '0;
    end else if (vote) begin
      state       <= state_next;
      settle      <= '0;
      other_tried <= other_tried_next;
      probe       <= probe_next;
    end else if (busy && !hold && settle != 2'd2) begin
      settle <= settle + 2'd1;
    end
  end

  // Bracket and count registers are written before they are read in every
  // search, so they carry no reset and map onto the non-inverting flop.
  always_ff @(posedge clk) begin
    if (vote && !start) begin
      low_late   <= low_late_next;
      low        <= low_next;
      high       <= high_next;
      bit_index  <= bit_index_next;
      second     <= second_next;
      second_up  <= second_up_next;
      first_fine <= first_fine_next;
    end
  end

endmodule
