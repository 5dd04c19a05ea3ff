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

  gear_t      gear;
  gear_t      gear_next;
  logic       moved;
  logic       last_up;
  logic       hold;
  logic [3:0] run;

  logic [3:0] ones;
  logic       active;
  logic       move;
  logic       reversal;

  // ---------------------------------------------------------------------------
  // Vote
  // ---------------------------------------------------------------------------

  always_comb begin
    ones = '0;
    for (int k = 0; k < 8; k++)
      ones = ones + 4'(word[k]);
  end

  // After a move in the half-rate gear the next word is stale, so it is skipped.
  assign active = track && !(gear == GEAR_HALF && hold);
  assign early  = ones >= 4'd5;
  assign raise  = active && early;
  assign lower  = active && ones <= 4'd3;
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
      gear    <= GEAR_FOUR;
      moved   <= 1'b0;
      last_up <= 1'b0;
      hold    <= 1'b0;
      run     <= '0;
    end else if (restart) begin
      if (restart_one)
        gear <= GEAR_ONE;
      else
        gear <= GEAR_FOUR;
      moved   <= 1'b0;
      hold    <= 1'b0;
      run     <= '0;
    end else begin
      gear <= gear_next;
      hold <= move && gear_next == GEAR_HALF;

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
