// -----------------------------------------------------------------------------
// lubin_table.sv   stored codes of the four DVFS points
// -----------------------------------------------------------------------------

module lubin_table #(
  parameter int CW = 5
) (
  input  logic          clk,
  input  logic          rst_n,

  input  logic          store,
  input  logic [1:0]    store_point,
  input  logic          double_edge,
  input  logic [CW-1:0] coarse_code,
  input  logic          pol,
  input  logic [6:0]    rise,
  input  logic [6:0]    fall,

  input  logic [1:0]    load_point,
  output logic          load_valid,
  output logic [CW-1:0] load_coarse,
  output logic          load_pol,
  output logic [6:0]    load_rise,
  output logic [6:0]    load_fall,
  output logic          load_offset_valid,

  input  logic [2:0]    read_address,
  output logic [15:0]   read_data
);

  logic          valid        [4];
  logic [CW-1:0] coarse_entry [4];
  logic          pol_entry    [4];
  logic [6:0]    rise_entry   [4];
  logic [7:0]    offset_entry [4];
  logic          offset_valid [4];

  logic [7:0]    offset;
  logic [8:0]    fall_sum;
  logic [1:0]    read_point;

  // ---------------------------------------------------------------------------
  // Store on lock
  // ---------------------------------------------------------------------------

  assign offset = {1'b0, fall} - {1'b0, rise};

  // The fallback mode leaves the fall offset alone unless pol changes,
  // because an offset taken in the other polarity no longer fits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) begin
        valid[k]        <= 1'b0;
        offset_valid[k] <= 1'b0;
      end
    end else if (store) begin
      valid[store_point] <= 1'b1;
      if (double_edge)
        offset_valid[store_point] <= 1'b1;
      else if (pol != pol_entry[store_point])
        offset_valid[store_point] <= 1'b0;
    end
  end

  // Entry fields carry no reset, so they map onto the kit's non-inverting
  // flop with no inverter. Reads of an entry that is not valid return zero.
  // Each entry and each fall offset is a register group of its own behind
  // a clock gate, because an entry loads only when lock rises at its point.
  for (genvar k = 0; k < 4; k++) begin : entry
    logic entry_clk;
    logic offset_clk;

    lubin_clock_gate entry_gate (
      .clk       (clk),
      .enable    (store && store_point == 2'(k)),
      .gated_clk (entry_clk)
    );

    lubin_clock_gate offset_gate (
      .clk       (clk),
      .enable    (store && store_point == 2'(k) && double_edge),
      .gated_clk (offset_clk)
    );

    logic [CW-1:0] coarse_field;
    logic          pol_field;
    logic [6:0]    rise_field;
    logic [7:0]    offset_field;

    always_ff @(posedge entry_clk) begin
      coarse_field <= coarse_code;
      pol_field    <= pol;
      rise_field   <= rise;
    end

    always_ff @(posedge offset_clk)
      offset_field <= offset;

    assign coarse_entry[k] = coarse_field;
    assign pol_entry[k]    = pol_field;
    assign rise_entry[k]   = rise_field;
    assign offset_entry[k] = offset_field;
  end

  // ---------------------------------------------------------------------------
  // Entry of the present point
  // ---------------------------------------------------------------------------

  assign load_valid        = valid[load_point];
  assign load_coarse       = coarse_entry[load_point];
  assign load_pol          = pol_entry[load_point];
  assign load_rise         = rise_entry[load_point];
  assign load_offset_valid = offset_valid[load_point];

  assign fall_sum = {2'b00, load_rise} + {offset_entry[load_point][7], offset_entry[load_point]};

  always_comb begin
    if (!load_offset_valid)
      load_fall = load_rise;
    else if (fall_sum[8])
      load_fall = 7'd0;
    else if (fall_sum[7])
      load_fall = 7'd127;
    else
      load_fall = fall_sum[6:0];
  end

  // ---------------------------------------------------------------------------
  // Register read, addresses 4 to 11
  // ---------------------------------------------------------------------------

  assign read_point = read_address[1:0];

  always_comb begin
    if (!valid[read_point])
      read_data = '0;
    else if (!read_address[2])
      read_data = {1'b1, pol_entry[read_point], 9'd0, 5'(coarse_entry[read_point])};
    else
      read_data = {offset_valid[read_point], offset_entry[read_point],
                   rise_entry[read_point]};
  end

endmodule
