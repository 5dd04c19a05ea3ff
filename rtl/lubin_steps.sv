// -----------------------------------------------------------------------------
// lubin_steps.sv   coarse step counts of one fine code
// -----------------------------------------------------------------------------

module lubin_steps (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        seed,
  input  logic [6:0]  seed_count,
  input  logic        write,
  input  logic [13:0] wdata,
  input  logic        clear,
  input  logic        handoff,
  input  logic        handoff_up,
  input  logic        raise,
  input  logic        lower,
  input  logic        four_step,
  output logic [6:0]  lower_count,
  output logic [6:0]  upper_count
);

  localparam logic [6:0] RESET_COUNT = 7'd16;

  logic       correcting;
  logic       upper_end;
  logic       moved;
  logic       moved_up;
  logic [5:0] drift;

  logic       move;
  logic [6:0] drift_next;
  logic       subtract;
  logic [6:0] count;
  logic [7:0] corrected;
  logic [6:0] count_next;

  // ---------------------------------------------------------------------------
  // Moves since the hand-off
  // ---------------------------------------------------------------------------

  // One move past the lock point is expected before any reversal, so the
  // first move after the hand-off only sets the direction.
  assign move       = raise || lower;
  assign drift_next = {1'b0, drift} + (four_step ? 7'd4 : 7'd1);

  // ---------------------------------------------------------------------------
  // Correction at the first reversal
  // ---------------------------------------------------------------------------

  // A hand-off up moved the codes down by the upper count, so further
  // moves up mean that count was too large.
  assign subtract  = upper_end == moved_up;
  assign count     = upper_end ? upper_count : lower_count;
  assign corrected = subtract ? {1'b0, count} - {2'b00, drift}
                              : {1'b0, count} + {2'b00, drift};

  always_comb begin
    if (subtract && (corrected[7] || corrected[6:0] == '0))
      count_next = 7'd1;
    else if (!subtract && corrected[7])
      count_next = 7'd127;
    else
      count_next = corrected[6:0];
  end

  // ---------------------------------------------------------------------------
  // Counts
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lower_count <= RESET_COUNT;
      upper_count <= RESET_COUNT;
      correcting  <= 1'b0;
    end else if (write) begin
      lower_count <= wdata[6:0];
      upper_count <= wdata[13:7];
      correcting  <= 1'b0;
    end else if (seed) begin
      lower_count <= seed_count;
      upper_count <= seed_count;
      correcting  <= 1'b0;
    end else if (clear) begin
      correcting  <= 1'b0;
    end else if (handoff) begin
      correcting  <= 1'b1;
    end else if (correcting && move && moved) begin
      if (raise != moved_up) begin
        correcting <= 1'b0;
        if (upper_end)
          upper_count <= count_next;
        else
          lower_count <= count_next;
      end else if (drift_next[6]) begin
        // A run this long is tracking, not a landing error
        correcting <= 1'b0;
      end
    end
  end

  // Only read while correcting, which a hand-off starts after setting them
  always_ff @(posedge clk) begin
    if (!write && !seed && !clear) begin
      if (handoff) begin
        upper_end <= handoff_up;
        moved     <= 1'b0;
        drift     <= '0;
      end else if (correcting && move) begin
        moved    <= 1'b1;
        moved_up <= raise;
        if (moved && raise == moved_up)
          drift <= drift_next[5:0];
      end
    end
  end

endmodule
