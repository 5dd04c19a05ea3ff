// -----------------------------------------------------------------------------
// lubin_sync.sv   two-flop synchronizer for the DVFS inputs
// -----------------------------------------------------------------------------

module lubin_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
      out   <= '0;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule
