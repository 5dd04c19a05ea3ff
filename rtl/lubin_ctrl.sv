// ------------------------------------------------------------------
// lubin_ctrl.sv   deskew loop controller on the divided reference
// ------------------------------------------------------------------

module lubin_ctrl #(
  parameter int NC = 18
) (
  input  logic          ctl_clk,
  input  logic          rst_n,

  input  logic [7:0]    word_rise,
  input  logic [7:0]    word_fall,

  input  logic          reg_write,
  input  logic [3:0]    reg_addr,
  input  logic [15:0]   reg_wdata,
  output logic [15:0]   reg_rdata,

  output logic          pol,
  output logic [NC-1:0] coarse,
  output logic [6:0]    rise,
  output logic [6:0]    fall,
  output logic          fall_enable,
  output logic          tile_hold,
  output logic          lock,
  output logic          loss_of_lock,
  output logic          out_of_range
);

  localparam int            CW          = $clog2(NC);
  localparam logic [CW-1:0] COARSE_LOW  = CW'(1);
  localparam logic [CW-1:0] COARSE_HIGH = CW'(NC - 2);
  localparam logic [CW-1:0] COARSE_LAST = CW'(NC - 1);
  localparam logic [6:0]    FINE_TOP    = 7'd127;

  // Register map
  localparam logic [3:0] ADDR_CONTROL     = 4'd0;
  localparam logic [3:0] ADDR_STATUS      = 4'd1;
  localparam logic [3:0] ADDR_CODE_COARSE = 4'd2;
  localparam logic [3:0] ADDR_CODE_FINE   = 4'd3;

  // Reset values
  localparam logic [CW-1:0] RESET_COARSE = CW'(8);
  localparam logic [6:0]    RESET_STEP   = 7'd16;
  localparam logic [6:0]    RESET_FINE   = 7'd64;

  typedef enum logic [2:0] {
    SEQ_WAIT  = 3'd0,
    SEQ_TRACK = 3'd1
  } seq_t;

  logic [1:0]    reset_sync;
  logic          reset_n;

  seq_t          seq;
  logic [1:0]    wait_count;
  logic          tracking;

  logic          mode;
  logic [CW-1:0] coarse_code;
  logic [CW-1:0] coarse_next;
  logic [6:0]    step;
  logic [6:0]    rise_next;
  logic [6:0]    fall_next;
  logic          blank;
  logic [2:0]    stuck_count;

  // ---------------------------------------------------------------
  // Reset synchronizer
  // ---------------------------------------------------------------

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------
  // Register writes
  // ---------------------------------------------------------------

  logic write_control;
  logic write_coarse;
  logic write_fine;
  logic restart;
  logic clear_loss;
  logic mode_change;
  logic preset;

  assign write_control = reg_write && reg_addr == ADDR_CONTROL;
  assign write_coarse  = reg_write && reg_addr == ADDR_CODE_COARSE;
  assign write_fine    = reg_write && reg_addr == ADDR_CODE_FINE;
  assign restart       = write_control && reg_wdata[1];
  assign clear_loss    = write_control && reg_wdata[2];
  assign mode_change   = write_control && reg_wdata[0] != mode;
  assign preset        = write_coarse || write_fine;

  // ---------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      seq        <= SEQ_WAIT;
      wait_count <= '0;
    end else if (restart) begin
      seq        <= SEQ_WAIT;
      wait_count <= '0;
    end else if (seq == SEQ_WAIT) begin
      wait_count <= wait_count + 2'd1;
      if (wait_count == 2'd3)
        seq <= SEQ_TRACK;
    end
  end

  assign tracking = seq == SEQ_TRACK;

  // ---------------------------------------------------------------
  // Coarse hand-off
  // ---------------------------------------------------------------

  logic double_edge;
  logic rise_end;
  logic at_top;
  logic at_bottom;
  logic want_up;
  logic want_down;
  logic [6:0] other;
  logic [6:0] space;
  logic room;
  logic shift_up;
  logic shift_down;
  logic handoff;
  logic limit_hit;
  logic stuck;

  assign double_edge = !mode;

  assign rise_end  = rise == FINE_TOP || rise == '0;
  assign at_top    = rise == FINE_TOP || (double_edge && fall == FINE_TOP);
  assign at_bottom = rise == '0       || (double_edge && fall == '0);
  assign want_up   = at_top && !at_bottom;
  assign want_down = at_bottom && !at_top;

  // The code away from the end must keep more than one step of space, or
  // the next cycle would hand the coarse unit straight back.
  assign other = rise_end ? fall : rise;
  assign space = want_up ? other : ~other;
  assign room  = step != '0 && space > step;

  assign shift_up   = want_up   && coarse_code < COARSE_HIGH && room;
  assign shift_down = want_down && coarse_code > COARSE_LOW  && room;

  assign handoff   = tracking && !blank && !preset && (shift_up || shift_down);
  assign limit_hit = tracking && !blank && !preset
                  && ((want_up   && coarse_code >= COARSE_HIGH)
                   || (want_down && coarse_code <= COARSE_LOW));
  assign stuck     = (at_top || at_bottom) && !shift_up && !shift_down;

  // ---------------------------------------------------------------
  // Gears
  // ---------------------------------------------------------------

  logic track;
  logic clear_gears;
  logic rise_raise, rise_lower, rise_four, rise_settled, rise_runaway;
  logic fall_raise, fall_lower, fall_four, fall_settled, fall_runaway;
  logic runaway;
  logic lock_next;

  assign track       = tracking && !blank && !preset && !handoff;
  assign runaway     = rise_runaway || fall_runaway;
  assign clear_gears = restart || preset || mode_change || runaway;

  lubin_gear rise_gear (
    .clk        (ctl_clk),
    .rst_n      (reset_n),
    .word       (word_rise),
    .track      (track),
    .restart    (clear_gears),
    .count_runs (lock),
    .raise      (rise_raise),
    .lower      (rise_lower),
    .four_step  (rise_four),
    .settled    (rise_settled),
    .runaway    (rise_runaway)
  );

  lubin_gear fall_gear (
    .clk        (ctl_clk),
    .rst_n      (reset_n),
    .word       (word_fall),
    .track      (track && double_edge),
    .restart    (clear_gears),
    .count_runs (lock),
    .raise      (fall_raise),
    .lower      (fall_lower),
    .four_step  (fall_four),
    .settled    (fall_settled),
    .runaway    (fall_runaway)
  );

  assign lock_next = !clear_gears && rise_settled && (mode || fall_settled);

  // ---------------------------------------------------------------
  // Code updates
  // ---------------------------------------------------------------

  // Saturating add or subtract shared by tracking and hand-off
  function automatic logic [6:0] offset(input logic [6:0] code,
                                        input logic [6:0] amount,
                                        input logic       add);
    logic [7:0] sum;
    sum = add ? {1'b0, code} + {1'b0, amount} : {1'b0, code} - {1'b0, amount};
    return sum[7] ? {7{add}} : sum[6:0];
  endfunction

  logic [6:0] rise_amount;
  logic [6:0] fall_amount;
  logic [6:0] rise_offset;
  logic [6:0] fall_offset;

  logic [CW-1:0] preset_coarse;
  logic [6:0]    preset_rise;
  logic [6:0]    preset_fall;

  assign preset_coarse = (reg_wdata[4:0] > 5'(NC - 1)) ? COARSE_LAST : CW'(reg_wdata[4:0]);
  assign preset_rise   = reg_wdata[6:0];
  assign preset_fall   = reg_wdata[14:8];

  assign rise_amount = handoff ? step : (rise_four ? 7'd4 : 7'd1);
  assign fall_amount = handoff ? step : (fall_four ? 7'd4 : 7'd1);
  assign rise_offset = offset(rise, rise_amount, handoff ? shift_down : rise_raise);
  assign fall_offset = offset(fall, fall_amount, handoff ? shift_down : fall_raise);

  always_comb begin
    coarse_next = coarse_code;
    rise_next   = rise;
    fall_next   = fall;

    if (handoff) begin
      coarse_next = shift_up ? coarse_code + CW'(1) : coarse_code - CW'(1);
      rise_next   = rise_offset;
      fall_next   = fall_offset;
    end else begin
      if (rise_raise || rise_lower)
        rise_next = rise_offset;
      if (fall_raise || fall_lower)
        fall_next = fall_offset;
    end

    if (write_coarse)
      coarse_next = preset_coarse;

    if (write_fine) begin
      rise_next = preset_rise;
      fall_next = preset_fall;
    end

    if (mode)
      fall_next = rise_next;
  end

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      coarse_code <= RESET_COARSE;
      coarse      <= NC'((1 << RESET_COARSE) - 1);
      step        <= RESET_STEP;
      pol         <= 1'b0;
      rise        <= RESET_FINE;
      fall        <= RESET_FINE;
      blank       <= 1'b0;
    end else begin
      coarse_code <= coarse_next;
      rise        <= rise_next;
      fall        <= fall_next;
      blank       <= handoff;

      // Thermometer is registered so that no control bit glitches
      for (int k = 0; k < NC; k++)
        coarse[k] <= CW'(k) < coarse_next;

      if (write_coarse) begin
        step <= reg_wdata[14:8];
        pol  <= reg_wdata[15];
      end
    end
  end

  // ---------------------------------------------------------------
  // Flags
  // ---------------------------------------------------------------

  logic stuck_move;
  logic stuck_full;

  assign stuck_move = stuck && (rise_raise || rise_lower || fall_raise || fall_lower);
  assign stuck_full = stuck_move && stuck_count == 3'd7;

  always_ff @(posedge ctl_clk or negedge reset_n) begin
    if (!reset_n) begin
      mode         <= 1'b0;
      lock         <= 1'b0;
      tile_hold    <= 1'b1;
      loss_of_lock <= 1'b0;
      out_of_range <= 1'b0;
      stuck_count  <= '0;
    end else begin
      lock <= lock_next;

      if (write_control)
        mode <= reg_wdata[0];

      if (restart)
        tile_hold <= 1'b1;
      else if (lock_next)
        tile_hold <= 1'b0;

      if (runaway)
        loss_of_lock <= 1'b1;
      else if (clear_loss)
        loss_of_lock <= 1'b0;

      if (restart)
        out_of_range <= 1'b0;
      else if (limit_hit || stuck_full)
        out_of_range <= 1'b1;

      if (restart || !stuck)
        stuck_count <= '0;
      else if (stuck_move)
        stuck_count <= stuck_count + 3'd1;
    end
  end

  assign fall_enable = !mode;

  // ---------------------------------------------------------------
  // Read port
  // ---------------------------------------------------------------

  // Read data follows reg_addr combinationally, with no cycle of latency.
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_CONTROL:     reg_rdata[0]    = mode;
      ADDR_STATUS:      reg_rdata[6:0]  = {seq, tile_hold, out_of_range,
                                           loss_of_lock, lock};
      ADDR_CODE_COARSE: reg_rdata       = {pol, step, 3'b000, 5'(coarse_code)};
      ADDR_CODE_FINE:   reg_rdata       = {1'b0, fall, 1'b0, rise};
      default:          reg_rdata       = '0;
    endcase
  end

endmodule
