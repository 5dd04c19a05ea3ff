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

  logic correct;
  logic lower_load;
  logic upper_load;
  logic lower_clk;
  logic upper_clk;

  assign correct    = !write && !seed && !clear && !handoff && correcting && move && moved
                   && raise != moved_up;
  assign lower_load = write || seed || (correct && !upper_end);
  assign upper_load = write || seed || (correct && upper_end);

  // The counts load only on a write, a seed or a correction, so each sits
  // behind a clock gate of its own and needs no hold multiplexer.
  lubin_clock_gate lower_gate (
    .clk       (clk),
    .enable    (lower_load),
    .gated_clk (lower_clk)
  );

  lubin_clock_gate upper_gate (
    .clk       (clk),
    .enable    (upper_load),
    .gated_clk (upper_clk)
  );

  always_ff @(posedge lower_clk or negedge rst_n) begin
    if (!rst_n)
      lower_count <= RESET_COUNT;
    else
      lower_count <= write ? wdata[6:0] : seed ? seed_count : count_next;
  end

  always_ff @(posedge upper_clk or negedge rst_n) begin
    if (!rst_n)
      upper_count <= RESET_COUNT;
    else
      upper_count <= write ? wdata[13:7] : seed ? seed_count : count_next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      correcting <= 1'b0;
    else if (write || seed || clear)
      correcting <= 1'b0;
    else if (handoff)
      correcting <= 1'b1;
    else if (correcting && move && moved) begin
      // Done at the first reversal, or after a run so long that it is
      // tracking, not a landing error
      if (raise != moved_up || drift_next[6])
        correcting <= 1'b0;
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
