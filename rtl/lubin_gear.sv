// -----------------------------------------------------------------------------
// lubin_gear.sv   majority vote and gear of one fine code
// -----------------------------------------------------------------------------

module lubin_gear (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] word,
  input  logic       track,
  input  logic       restart,
  input  logic       restart_one,
  input  logic       count_runs,
  input  logic       handoff,
  output logic       early,
  output logic       raise,
  output logic       lower,
  output logic       four_step,
  output logic       settled,
  output logic       runaway
);

  typedef enum logic [1:0] {
    GEAR_FOUR = 2'd0,
    GEAR_ONE  = 2'd1,
    GEAR_HALF = 2'd2
  } gear_t;

  // The word taken in the cycle after a move starts with decisions on edges
  // that left the reference before the new code reached the line: the
  // line's delay of up to three reference periods plus the routed code
  // latency of up to 317 ps at the slow corner. Its STALE oldest decisions
  // (word[0] is the oldest) are not counted.
  localparam int STALE = 6;

  gear_t      gear;
  gear_t      gear_next;
  logic       moved;
  logic       last_up;
  logic       hold;
  logic       after_move;
  logic       spans;
  logic [3:0] run;

  logic [3:0] ones;
  logic [3:0] fresh;
  logic [3:0] counted;
  logic [3:0] total;
  logic       active;
  logic       move;
  logic       reversal;

  // ---------------------------------------------------------------------------
  // Vote
  // ---------------------------------------------------------------------------

  always_comb begin
    ones  = '0;
    fresh = '0;
    for (int k = 0; k < 8; k++) begin
      ones = ones + 4'(word[k]);
      if (k >= STALE)
        fresh = fresh + 4'(word[k]);
    end
  end

  assign counted = spans ? fresh : ones;
  assign total   = spans ? 4'(8 - STALE) : 4'd8;

  // After a move in the half-rate gear the next word is stale, so it is skipped.
  assign active = track && !(gear == GEAR_HALF && hold);
  assign early  = ones >= 4'd5;
  assign raise  = active && {counted, 1'b0} > {1'b0, total};
  assign lower  = active && {counted, 1'b0} < {1'b0, total};
  assign move   = raise || lower;

  // ---------------------------------------------------------------------------
  // Gear
  // ---------------------------------------------------------------------------

  assign reversal  = move && moved && (raise != last_up);
  assign four_step = gear == GEAR_FOUR;
  assign settled   = gear == GEAR_HALF;

  always_comb begin
    gear_next = gear;
    if (reversal && gear == GEAR_FOUR)
      gear_next = GEAR_ONE;
    else if (reversal)
      gear_next = GEAR_HALF;
  end

  // Sixteen moves one way while locked
  assign runaway = count_runs && move && moved && !reversal && run == 4'd15;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear       <= GEAR_FOUR;
      moved      <= 1'b0;
      last_up    <= 1'b0;
      hold       <= 1'b0;
      after_move <= 1'b0;
      spans      <= 1'b0;
      run        <= '0;
    end else if (restart) begin
      if (restart_one)
        gear <= GEAR_ONE;
      else
        gear <= GEAR_FOUR;
      moved      <= 1'b0;
      hold       <= 1'b0;
      after_move <= 1'b0;
      spans      <= 1'b0;
      run        <= '0;
    end else begin
      gear       <= gear_next;
      hold       <= move && gear_next == GEAR_HALF;
      after_move <= move;
      spans      <= after_move;

      if (move) begin
        moved   <= 1'b1;
        last_up <= raise;
      end

      if (!count_runs || handoff)
        run <= '0;
      else if (move)
        run <= (reversal || !moved) ? 4'd1 : run + 4'd1;
    end
  end

endmodule
