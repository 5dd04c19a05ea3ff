// -----------------------------------------------------------------------------
// lubin_logic_tb.sv   controller cases around a behavioural line
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

module lubin_logic_tb #(
  // ps, routed latency from the controller's clock port to its line pins at
  // the slow, typical and fast Liberty corners; benches/logic.py sets them
  parameter real CODE_LAG_SS = 10.0,
  parameter real CODE_LAG_TT = 10.0,
  parameter real CODE_LAG_FF = 10.0
);

  `include "line_ff.svh"
  `include "line_ss.svh"

  localparam int  NC         = 18;
  localparam int  TOP        = 127;
  localparam int  INNER_LOW  = 1;
  localparam int  INNER_HIGH = NC - 2;
  localparam real CTL_LAG    = 15.0;           // ps, divider output behind the reference fall
  localparam int  LOCK_LIMIT = 2048;           // reference cycles, lock from reset
  localparam int  RELOCK     = 256;            // reference cycles, relock from a stored entry
  localparam real SKEW_LIMIT = 4.0;            // ps
  localparam real DUTY_LIMIT = 1.5;            // points
  localparam int  WATCHDOG   = 40000000;       // reference cycles in the whole run

  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] STATUS       = 4'd1;
  localparam logic [3:0] CODE_COARSE  = 4'd2;
  localparam logic [3:0] CODE_FINE    = 4'd3;
  localparam logic [3:0] TABLE_COARSE = 4'd4;
  localparam logic [3:0] TABLE_FINE   = 4'd8;
  localparam logic [3:0] STEP_RISE    = 4'd12;
  localparam logic [3:0] STEP_FALL    = 4'd13;

  localparam logic [3:0] STATE_TRACK  = 4'd1;
  localparam logic [3:0] STATE_SEARCH = 4'd2;
  localparam logic [3:0] STATE_COUNT  = 4'd3;

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------

  logic          ctl_clk    = 1'b0;
  logic          rst_n      = 1'b1;
  logic [7:0]    word_rise  = '0;
  logic [7:0]    word_fall  = '0;
  logic [1:0]    dvfs_point = '0;
  logic          freeze     = 1'b0;
  logic          reg_write  = 1'b0;
  logic [3:0]    reg_addr   = '0;
  logic [15:0]   reg_wdata  = '0;
  logic [15:0]   reg_rdata;
  logic          pol;
  logic [NC-1:0] coarse;
  logic [6:0]    rise;
  logic [6:0]    fall;
  logic [126:0]  rise_t;
  logic [126:0]  fall_t;
  logic          fall_enable;
  logic          tile_hold;
  logic          lock;
  logic          loss_of_lock;
  logic          out_of_range;

  lubin_ctrl #(.NC(NC)) dut (
    .ctl_clk      (ctl_clk),
    .rst_n        (rst_n),
    .word_rise    (word_rise),
    .word_fall    (word_fall),
    .dvfs_point   (dvfs_point),
    .freeze       (freeze),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .pol          (pol),
    .coarse       (coarse),
    .rise         (rise),
    .fall         (fall),
    .rise_t       (rise_t),
    .fall_t       (fall_t),
    .fall_enable  (fall_enable),
    .tile_hold    (tile_hold),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .out_of_range (out_of_range)
  );

  // ---------------------------------------------------------------------------
  // Line law
  // ---------------------------------------------------------------------------
  // Delay of a tile edge behind the reference edge that launches it:
  // base[pol] + insertion + coarse_step * coarse + fine(code). The rise
  // law applies to the rise code, the fall law to the fall code.

  real base_rise [2];
  real base_fall [2];
  real step_rise;
  real step_fall;
  real fine_rise [128];
  real fine_fall [128];
  real insertion   = 0.0;
  real code_lag    = CODE_LAG_SS;
  real drift_rate  = 0.0;     // ps per ps
  real drift_start = 0.0;
  real drift_stop  = 0.0;
  string law_name  = "";

  function automatic real insertion_at(real moment);
    real span;
    span = (moment < drift_stop ? moment : drift_stop) - drift_start;
    return insertion + (span > 0.0 ? drift_rate * span : 0.0);
  endfunction

  function automatic void reciprocal_law(bit falling, real pole, real scale);
    for (int code = 0; code <= TOP; code++) begin
      if (falling) fine_fall[code] = scale * (1.0 / (pole - code) - 1.0 / pole);
      else         fine_rise[code] = scale * (1.0 / (pole - code) - 1.0 / pole);
    end
  endfunction

  // Pole from the ratio of the last and first steps, scale from the span
  function automatic void measured_law(real span, real first, real last);
    real ratio;
    real pole;
    ratio = $sqrt(last / first);
    pole  = TOP * ratio / (ratio - 1.0);
    reciprocal_law(0, pole, span * pole * (pole - TOP) / TOP);
    reciprocal_law(1, pole, span * pole * (pole - TOP) / TOP);
  endfunction

  // Step growing evenly from first to last along the code
  function automatic void linear_law(real first, real last);
    real total;
    total = 0.0;
    for (int code = 0; code <= TOP; code++) begin
      fine_rise[code] = total;
      fine_fall[code] = total;
      total += first + (last - first) * code / (TOP - 1.0);
    end
  endfunction

  function automatic void set_bases(real rise0, real rise1, real distortion);
    base_rise[0] = rise0;
    base_rise[1] = rise1;
    base_fall[0] = rise0 + distortion;
    base_fall[1] = rise1 + distortion;
  endfunction

  // Corner figures of the 1/I fine line, open-loop at coarse 8
  function automatic void line_tt(real distortion);
    law_name = "tt 1/I";
    code_lag = CODE_LAG_TT;
    measured_law(70.0, 0.28, 1.09);
    step_rise = 18.4;
    step_fall = 18.4;
    set_bases(150.0, 151.5, distortion);
  endfunction

  function automatic void line_ff_measured(real distortion);
    law_name = "ff 1/I";
    code_lag = CODE_LAG_FF;
    measured_law(56.0, 0.23, 0.85);
    step_rise = 12.9;
    step_fall = 12.9;
    set_bases(100.0, 101.5, distortion);
  endfunction

  function automatic void line_ss_measured(real distortion);
    law_name = "ss 1/I";
    code_lag = CODE_LAG_SS;
    measured_law(72.0, 0.28, 1.15);
    step_rise = 27.1;
    step_fall = 27.1;
    set_bases(200.0, 201.5, distortion);
  endfunction

  // Fitted to the transistor line table at ff, with the fitted pulse-width
  // distortion or, where total is set, that distortion in its place
  function automatic void line_ff(bit total, real distortion);
    law_name = "ff fit";
    code_lag = CODE_LAG_FF;
    reciprocal_law(0, FF_RISE_POLE, FF_RISE_SCALE);
    reciprocal_law(1, FF_FALL_POLE, FF_FALL_SCALE);
    step_rise    = FF_RISE_COARSE_STEP;
    step_fall    = FF_FALL_COARSE_STEP;
    base_rise[0] = FF_RISE_BASE0;
    base_rise[1] = FF_RISE_BASE1;
    base_fall[0] = total ? FF_RISE_BASE0 + distortion : FF_FALL_BASE0;
    base_fall[1] = total ? FF_RISE_BASE1 + distortion : FF_FALL_BASE1;
  endfunction

  // The same at ss
  function automatic void line_ss(bit total, real distortion);
    law_name = "ss fit";
    code_lag = CODE_LAG_SS;
    reciprocal_law(0, SS_RISE_POLE, SS_RISE_SCALE);
    reciprocal_law(1, SS_FALL_POLE, SS_FALL_SCALE);
    step_rise    = SS_RISE_COARSE_STEP;
    step_fall    = SS_FALL_COARSE_STEP;
    base_rise[0] = SS_RISE_BASE0;
    base_rise[1] = SS_RISE_BASE1;
    base_fall[0] = total ? SS_RISE_BASE0 + distortion : SS_FALL_BASE0;
    base_fall[1] = total ? SS_RISE_BASE1 + distortion : SS_FALL_BASE1;
  endfunction

  function automatic void line_linear(real fine_step, real coarse_step, real distortion);
    law_name = $sformatf("linear %0.2f ps", fine_step);
    code_lag = CODE_LAG_SS;
    linear_law(fine_step, fine_step);
    step_rise = coarse_step;
    step_fall = coarse_step;
    set_bases(120.0, 121.5, distortion);
  endfunction

  function automatic real line_delay(bit falling, bit select, int coarse_code, int code);
    if (falling)
      return base_fall[select] + step_fall * coarse_code + fine_fall[code];
    return base_rise[select] + step_rise * coarse_code + fine_rise[code];
  endfunction

  function automatic real fine_step(bit falling, int code);
    int low;
    low = code >= TOP ? TOP - 1 : code;
    return falling ? fine_fall[low + 1] - fine_fall[low] : fine_rise[low + 1] - fine_rise[low];
  endfunction

  // Codes spanning one coarse step from the lower and from the upper end
  function automatic int count_low(bit falling);
    real step;
    step = falling ? step_fall : step_rise;
    for (int code = 1; code <= TOP; code++)
      if (line_delay(falling, 0, 0, code) - line_delay(falling, 0, 0, 0) >= step - 0.5 * fine_step(falling, code))
        return code;
    return TOP;
  endfunction

  function automatic int count_high(bit falling);
    real step;
    step = falling ? step_fall : step_rise;
    for (int code = 1; code <= TOP; code++)
      if (line_delay(falling, 0, 0, TOP) - line_delay(falling, 0, 0, TOP - code)
          >= step - 0.5 * fine_step(falling, TOP - code))
        return code;
    return TOP;
  endfunction

  // ---------------------------------------------------------------------------
  // Lock points
  // ---------------------------------------------------------------------------

  real period = 200.0;
  real duty   = 0.5;

  function automatic real wrap(real value, real length);
    return value - length * $floor(value / length + 0.5);
  endfunction

  function automatic real wrap_positive(real value, real length);
    return value - length * $floor(value / length);
  endfunction

  // Delay, modulo the period, that puts a tile edge on its own reference edge
  function automatic real target(bit falling, bit select, real length, real ratio);
    if (!select)
      return 0.0;
    return falling ? ratio * length : (1.0 - ratio) * length;
  endfunction

  function automatic real phase_error(bit falling, bit select, int coarse_code, int code,
                                      real length, real ratio);
    return wrap(line_delay(falling, select, coarse_code, code) + insertion
                - target(falling, select, length, ratio), length);
  endfunction

  // Code nearest the lock point at one coarse code, or -1
  function automatic int lock_code(bit falling, bit select, int coarse_code, real length, real ratio);
    int  best;
    real error;
    real smallest;
    best     = -1;
    smallest = 1.0e9;
    for (int code = 0; code <= TOP; code++) begin
      error = phase_error(falling, select, coarse_code, code, length, ratio);
      if (error < 0.0) error = -error;
      if (error < smallest) begin
        smallest = error;
        best     = code;
      end
    end
    if (best < 0 || smallest > fine_step(falling, best))
      return -1;
    return best;
  endfunction

  // Code whose delay lies early_ps ahead of a lock code, or -1
  function automatic int early_code(bit falling, int lock_at, real early_ps);
    real aim;
    aim = line_delay(falling, 0, 0, lock_at) - early_ps;
    for (int code = lock_at; code >= 0; code--)
      if (line_delay(falling, 0, 0, code) <= aim)
        return code;
    return -1;
  endfunction

  // Insertion that puts the rise lock point of one polarity at a coarse and fine code
  function automatic void place(bit select, int coarse_code, real code_delay);
    insertion = wrap_positive(target(0, select, period, duty) + 0.1
                              - (base_rise[select] + step_rise * coarse_code + code_delay), period);
  endfunction

  // Rise and fall lock codes at one coarse code, both inside [low, high]
  function automatic bit lock_setting(bit select, int coarse_code, real length, real ratio,
                                      int low, int high, output int rise_at, output int fall_at);
    rise_at = lock_code(0, select, coarse_code, length, ratio);
    fall_at = lock_code(1, select, coarse_code, length, ratio);
    return rise_at >= low && rise_at <= high && fall_at >= low && fall_at <= high;
  endfunction

  // Rise lock points of one polarity between two coarse positions, with the
  // fine codes at mid-span as the search probes them; nearest returns the one
  // closest to aim
  function automatic int lock_points(bit select, real length, real ratio, real low, real high,
                                     real aim, output real nearest);
    real start;
    real first;
    int  count;
    start   = line_delay(0, select, 0, 64) + insertion - target(0, select, length, ratio);
    count   = 0;
    nearest = -100.0;
    first   = $ceil((start + step_rise * low) / length);
    for (real k = first; k * length <= start + step_rise * high; k += 1.0) begin
      real position;
      position = (k * length - start) / step_rise;
      count++;
      if (nearest < -50.0 || magnitude(position - aim) < magnitude(nearest - aim))
        nearest = position;
    end
    return count;
  endfunction

  // Coarse codes of the inner span at which both codes of one polarity can lock
  function automatic int feasible(bit select, real length, real ratio, int low, int high);
    int rise_at;
    int fall_at;
    int count;
    count = 0;
    for (int c = low; c <= high; c++)
      if (lock_setting(select, c, length, ratio, 0, TOP, rise_at, fall_at))
        count++;
    return count;
  endfunction

  // Coarse code that holds a lock point of one polarity whose rise edge lies
  // between coarse codes INNER_LOW and INNER_HIGH at mid-span fine codes,
  // where the search probes, with both fine codes inside codes 2 to TOP - 2
  // so that the toggle in lock keeps off both ends; -1 if there is none
  function automatic int inner_point(bit select, real length, real ratio);
    real start;
    real position;
    int  rise_at;
    int  fall_at;
    start = line_delay(0, select, 0, 64) + insertion - target(0, select, length, ratio);
    for (real k = $ceil((start + step_rise * INNER_LOW) / length);
         k * length <= start + step_rise * INNER_HIGH; k += 1.0) begin
      position = (k * length - start) / step_rise;
      for (int c = INNER_LOW; c <= INNER_HIGH; c++)
        if (lock_setting(select, c, length, ratio, 2, TOP - 2, rise_at, fall_at)
            && magnitude(c + (fine_rise[rise_at] - fine_rise[64]) / step_rise - position) < 0.5)
          return c;
    end
    return -1;
  endfunction

  function automatic void premise(string where);
    check(feasible(1'b0, period, duty, INNER_LOW, INNER_HIGH)
          + feasible(1'b1, period, duty, INNER_LOW, INNER_HIGH) > 0,
          $sformatf("setup: no coarse code of the inner span can lock both edges %s", where));
  endfunction

  // ---------------------------------------------------------------------------
  // Reference, divider and decisions
  // ---------------------------------------------------------------------------

  logic       ref_clk       = 1'b0;
  int         ref_cycles    = 0;
  int         falls         = 0;
  real        last_rise_at  = 0.0;
  real        last_fall_at  = 0.0;
  real        last_edge_at  = 0.0;
  real        phases [8];
  int         phase_index   = 0;
  bit         rise_decision = 1'b0;
  bit         fall_decision = 1'b0;
  logic [7:0] shift_rise    = '0;
  logic [7:0] shift_fall    = '0;

  initial begin
    real high;
    real length;
    for (int k = 0; k < 8; k++) phases[k] = 100.0;
    #(100.0);
    // The period and duty are taken once a cycle, so a frequency change never
    // cuts a reference phase short.
    forever begin
      length = period;
      high = duty * length;
      ref_clk = 1'b1;
      reference_edge(1'b1);
      #(high);
      ref_clk = 1'b0;
      reference_edge(1'b0);
      falls++;
      if (falls % 4 == 0) begin
        #(CTL_LAG);
        ctl_clk = ~ctl_clk;
        #(length - high - CTL_LAG);
      end else begin
        #(length - high);
      end
    end
  end

  always @(posedge ctl_clk) begin
    word_rise <= shift_rise;
    word_fall <= shift_fall;
  end

  function automatic real shortest_phase();
    real shortest;
    shortest = phases[0];
    for (int k = 1; k < 8; k++)
      if (phases[k] < shortest) shortest = phases[k];
    return shortest;
  endfunction

  // Each detector reads 1 (early) when its tile edge has passed at its sample.
  // The shift register takes the rise decision of the cycle before and the
  // fall decision of the half cycle before, as its flops do, into bit 7.
  function automatic void reference_edge(bit level);
    real moment;
    moment = $realtime;
    retire(moment);
    phases[phase_index] = moment - last_edge_at;
    phase_index = (phase_index + 1) % 8;
    last_edge_at = moment;
    if (level) begin
      ref_cycles++;
      if (ref_cycles > WATCHDOG) begin
        $display("logic bench: watchdog of %0d reference cycles", WATCHDOG);
        $fatal(1, "watchdog");
      end
      shift_rise    = {rise_decision, shift_rise[7:1]};
      shift_fall    = {fall_decision, shift_fall[7:1]};
      rise_decision = tile;
      last_rise_at  = moment;
      settle_watch();
    end else begin
      fall_decision = fall_enable && !tile;
      last_fall_at  = moment;
    end
    select_edge(level);
  endfunction

  // ---------------------------------------------------------------------------
  // Select
  // ---------------------------------------------------------------------------
  // The old path is released while its input is low and the new one is
  // taken while its input is low, so the line input stays low in between.

  // The controller's pins reach the line one routed latency after its clock
  // edge, so every line function reads these copies, never the outputs.
  logic          pins_pol    = 1'b0;
  logic [NC-1:0] pins_coarse = NC'(8'hff);
  logic [6:0]    pins_rise   = 7'd64;
  logic [6:0]    pins_fall   = 7'd64;

  bit sel_path = 1'b0;
  bit bridging = 1'b0;
  bit line_in  = 1'b0;

  function automatic void select_edge(bit level);
    bit old_value;
    bit new_value;
    bit next;
    old_value = sel_path ? level : !level;
    new_value = pins_pol ? level : !level;
    if (!bridging) begin
      next = old_value;
      if (pins_pol != sel_path && !old_value) begin
        bridging = 1'b1;
        next     = 1'b0;
      end
    end else begin
      next = 1'b0;
      if (!new_value) begin
        bridging = 1'b0;
        sel_path = pins_pol;
      end
    end
    if (next != line_in)
      line_edge(next);
  endfunction

  function automatic void select_check();
    bit level;
    level = ref_clk;
    if (!bridging && pins_pol != sel_path && !line_in)
      bridging = 1'b1;
    if (bridging && !(pins_pol ? level : !level)) begin
      bridging = 1'b0;
      sel_path = pins_pol;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Line and tile clock
  // ---------------------------------------------------------------------------
  // A line rising edge becomes the tile falling edge (fall code) and the
  // next line falling edge the tile rising edge (rise code), both through
  // the path that the rising edge set up. Each coarse unit takes its control
  // while its input is low, and the fine codes follow the first edge through
  // a new coarse path, so a new code set reaches every edge that had not yet
  // passed the changing unit (the turn-back unit for a fine change) when the
  // codes arrived. A unit's input lags the line input by half a coarse step
  // per unit before it.

  bit  line_pol    = 1'b0;
  int  line_coarse = 8;
  int  line_rise   = 64;
  int  line_fall   = 64;
  real line_rise_at = 0.0;
  real pending_at     [$];
  bit  pending_to     [$];
  real pending_launch [$];
  real pending_pair   [$];
  bit  pending_pol    [$];
  real pending_ref    [$];
  bit  tile        = 1'b0;
  real tile_edge_at = 0.0;
  bit  tile_hold_at_edge = 1'b1;
  real rise_skew   = 0.0;
  real fall_skew   = 0.0;
  int  thermometer_errors = 0;

  function automatic bit thermometer_ok(logic [NC-1:0] value);
    for (int k = 1; k < NC; k++)
      if (value[k] && !value[k-1]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real arrival_of(bit level, real launch, bit select, int coarse_code,
                                     int rise_code, int fall_code);
    if (level)
      return launch + line_delay(0, select, coarse_code, rise_code) + insertion_at(launch);
    return launch + line_delay(1, select, coarse_code, fall_code) + insertion_at(launch);
  endfunction

  function automatic void line_edge(bit level);
    real moment;
    moment  = $realtime;
    line_in = level;
    if (level) begin
      line_pol     = sel_path;
      line_coarse  = $countones(pins_coarse);
      line_rise    = int'(pins_rise);
      line_fall    = int'(pins_fall);
      line_rise_at = moment;
      if (!thermometer_ok(pins_coarse)) thermometer_errors++;
      launch(1'b0, moment, last_fall_at);
    end else begin
      launch(1'b1, moment, last_rise_at);
    end
  endfunction

  function automatic void launch(bit level, real moment, real reference);
    pending_launch.push_back(moment);
    pending_pair.push_back(line_rise_at);
    pending_pol.push_back(line_pol);
    pending_ref.push_back(reference);
    pending_to.push_back(level);
    pending_at.push_back(arrival_of(level, moment, line_pol, line_coarse, line_rise, line_fall));
    settle_queue();
  endfunction

  // New codes at the line, one lag after the controller edge
  function automatic void codes_arrive(real moment);
    int  changed_at;
    bit  moved;
    moved = $countones(pins_coarse) != line_coarse;
    changed_at = moved ? ($countones(pins_coarse) < line_coarse ? $countones(pins_coarse) : line_coarse)
                       : line_coarse;
    if (!moved && int'(pins_rise) == line_rise && int'(pins_fall) == line_fall)
      return;
    for (int k = 0; k < pending_at.size(); k++)
      if (pending_pair[k] + 0.5 * step_rise * changed_at > moment)
        pending_at[k] = arrival_of(pending_to[k], pending_launch[k], pending_pol[k],
                                   $countones(pins_coarse), int'(pins_rise), int'(pins_fall));
    if (line_in && line_rise_at + 0.5 * step_rise * changed_at > moment) begin
      line_coarse = $countones(pins_coarse);
      line_rise   = int'(pins_rise);
      line_fall   = int'(pins_fall);
    end
    settle_queue();
  endfunction

  // Codes at the line
  always @(posedge ctl_clk) begin
    #(code_lag);
    pins_pol    = pol;
    pins_coarse = coarse;
    pins_rise   = rise;
    pins_fall   = fall;
    select_check();
    codes_arrive($realtime);
  end

  always @(negedge ctl_clk) begin
    #(code_lag);
    select_check();
  end

  // Edges cannot pass one another in the line: an edge that would arrive
  // ahead of one launched before it swallows the earlier one.
  function automatic void settle_queue();
    int k;
    k = 1;
    while (k < pending_at.size()) begin
      if (pending_at[k] <= pending_at[k-1]) begin
        if (watching()) runt(pending_at[k], 0.0, "swallowed pulse");
        pending_at.delete(k - 1);
        pending_to.delete(k - 1);
        pending_launch.delete(k - 1);
        pending_pair.delete(k - 1);
        pending_pol.delete(k - 1);
        pending_ref.delete(k - 1);
        if (k > 1) k--;
      end else begin
        k++;
      end
    end
    if (pending_at.size() > 0) begin
      k = pending_at.size() - 1;
      if (pending_to[k]) rise_skew = wrap(pending_at[k] - pending_ref[k], period);
      else               fall_skew = wrap(pending_at[k] - pending_ref[k], period);
      if (k > 0) begin
        if (pending_to[k-1]) rise_skew = wrap(pending_at[k-1] - pending_ref[k-1], period);
        else                 fall_skew = wrap(pending_at[k-1] - pending_ref[k-1], period);
      end
    end
  endfunction

  function automatic void retire(real moment);
    real arrival;
    bit  level;
    while (pending_at.size() > 0 && pending_at[0] <= moment) begin
      arrival = pending_at.pop_front();
      level   = pending_to.pop_front();
      void'(pending_launch.pop_front());
      void'(pending_pair.pop_front());
      void'(pending_pol.pop_front());
      void'(pending_ref.pop_front());
      if (level != tile) begin
        if (tracing && arrival - tile_edge_at < 0.8 * shortest_phase())
          $display("  trace %s phase %0.1f ps at %0.3f ns, hold %0d", tile ? "high" : "low",
                   arrival - tile_edge_at, arrival / 1000.0, tile_hold);
        if (watching() && tile_hold_at_edge == 1'b0
            && arrival - tile_edge_at < 0.5 * shortest_phase())
          runt(arrival, arrival - tile_edge_at, tile ? "high phase" : "low phase");
        tile              = level;
        tile_edge_at      = arrival;
        tile_hold_at_edge = tile_hold;
      end
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  bit    monitor_on   = 1'b0;
  int    runts        = 0;
  string first_runt   = "";
  int    hold_moves   = 0;
  string first_hold_move = "";
  int    case_start   = 0;
  int    last_bad     = 0;

  // A preset jumps the codes on purpose, so its edges are not watched.
  real preset_quiet = 0.0;

  function automatic bit watching();
    return monitor_on && rst_n && !tile_hold && $realtime > preset_quiet;
  endfunction

  function automatic void runt(real moment, real length, string what);
    runts++;
    if (first_runt == "")
      first_runt = $sformatf("%s of %0.1f ps at %0.3f ns (ref cycle %0d of the case), limit %0.1f ps",
                             what, length, moment / 1000.0, ref_cycles - case_start,
                             0.5 * shortest_phase());
  endfunction

  function automatic real duty_error();
    return 100.0 * (fall_skew - rise_skew) / period;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void settle_watch();
    if (magnitude(rise_skew) > SKEW_LIMIT
        || (fall_enable && magnitude(duty_error()) > DUTY_LIMIT))
      last_bad = ref_cycles;
  endfunction

  // Fine thermometer pins against the binary codes of the same edge. Line k
  // carries code > k, inverted on the NMOS-leg lines (odd rise lines, even
  // fall lines).
  int    line_errors = 0;
  string first_line_error = "";

  function automatic logic [126:0] leg_pins(logic [6:0] code, bit nmos_on_odd);
    logic [126:0] pins;
    for (int k = 0; k < 127; k++)
      pins[k] = (int'(code) > k) ^ (nmos_on_odd ? k % 2 == 1 : k % 2 == 0);
    return pins;
  endfunction

  function automatic int first_difference(logic [126:0] pins, logic [126:0] wanted);
    for (int k = 0; k < 127; k++)
      if (pins[k] !== wanted[k]) return k;
    return -1;
  endfunction

  always @(posedge ctl_clk) begin
    int rise_line;
    int fall_line;
    #1;
    rise_line = first_difference(rise_t, leg_pins(rise, 1'b1));
    fall_line = first_difference(fall_t, leg_pins(fall, 1'b0));
    if (rise_line >= 0 || fall_line >= 0) begin
      line_errors++;
      if (first_line_error == "")
        first_line_error = $sformatf("rise %0d with rise_t[%0d] wrong, fall %0d with fall_t[%0d] wrong (-1: none) at %s",
                                     rise, rise_line, fall, fall_line, now_text());
    end
  end

  // Multi-unit coarse moves outside tile_hold, preset writes aside
  logic [NC-1:0] coarse_before;
  bit            hold_before;
  bit            preset_write;
  bit            preset_last = 1'b0;

  always @(posedge ctl_clk) begin
    int moved;
    coarse_before = coarse;
    hold_before   = tile_hold;
    preset_write  = reg_write && (reg_addr == CODE_COARSE || reg_addr == CODE_FINE);
    #1;
    moved = $countones(coarse) - $countones(coarse_before);
    if (moved < 0) moved = -moved;
    if (monitor_on && rst_n && moved > 1 && !preset_write && !preset_last && !tile_hold) begin
      hold_moves++;
      if (first_hold_move == "")
        first_hold_move = $sformatf("coarse %0d to %0d with tile_hold %0d before and %0d after, at %0.3f ns",
                                    $countones(coarse_before), $countones(coarse), hold_before,
                                    tile_hold, $realtime / 1000.0);
    end
    preset_last = preset_write;
    if (tracing && monitor_on)
      $display("  trace %0d: %s hold %0d lock %0d lol %0d oor %0d words %0d/%0d skew %0.2f/%0.2f ins %0.2f",
               ref_cycles - case_start, codes_text(), tile_hold, lock, loss_of_lock, out_of_range,
               $countones(word_rise), $countones(word_fall), rise_skew, fall_skew,
               insertion_at($realtime));
  end

  // ---------------------------------------------------------------------------
  // Cases and checks
  // ---------------------------------------------------------------------------

  int    cases        = 0;
  int    failures     = 0;
  bit    case_failed  = 1'b0;
  int    checks_failed = 0;
  string case_id      = "";
  string case_name    = "";
  int    out_of_range_raised = 1;   // cleared by any 2.5 GHz case that does not raise the flag

  string trace_name = "";
  bit    tracing    = 1'b0;

  function automatic void begin_case(string id, string name);
    tracing     = trace_name == name;
    case_id     = id;
    case_name   = name;
    case_failed = 1'b0;
    case_start  = ref_cycles;
    runts       = 0;
    first_runt  = "";
    hold_moves  = 0;
    first_hold_move = "";
    thermometer_errors = 0;
    line_errors = 0;
    first_line_error = "";
    monitor_on  = 1'b1;
  endfunction

  function automatic void check(bit ok, string why);
    if (ok) return;
    checks_failed++;
    if (!case_failed)
      $display("FAIL %s %s: %s", case_id, case_name, why);
    else
      $display("  also %s %s: %s", case_id, case_name, why);
    case_failed = 1'b1;
  endfunction

  function automatic void end_case();
    check(runts == 0, $sformatf("tile phase shorter than half the shorter input phase while tile_hold is low (%0d): %s",
                                runts, first_runt));
    check(hold_moves == 0, $sformatf("coarse moved by more than one unit without tile_hold (%0d): %s",
                                     hold_moves, first_hold_move));
    check(thermometer_errors == 0, $sformatf("coarse output not a thermometer code at %0d line edges",
                                             thermometer_errors));
    check(line_errors == 0, $sformatf("fine thermometer pins differ from the binary codes at %0d controller edges, first: %s",
                                      line_errors, first_line_error));
    cases++;
    if (case_failed) failures++;
    $display("case %-5s %-28s %s", case_id, case_name, case_failed ? "FAIL" : "PASS");
  endfunction

  function automatic string now_text();
    return $sformatf("%0.3f ns, ref cycle %0d of the case", $realtime / 1000.0, ref_cycles - case_start);
  endfunction

  // ---------------------------------------------------------------------------
  // Register port and stimulus
  // ---------------------------------------------------------------------------

  task automatic cycles(input int count);
    repeat (count) @(posedge ctl_clk);
    #2;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ctl_clk);
    if (tracing) $display("  trace write %0d %04h", address, data);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(posedge ctl_clk);
    #2;
    if (address == CODE_COARSE || address == CODE_FINE)
      preset_quiet = $realtime + 24.0 * period;
    reg_write = 1'b0;
    reg_wdata = '0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic reset_controller(input int point, input real length, input real ratio,
                                  input bit fallback);
    rst_n      = 1'b0;
    freeze     = 1'b0;
    dvfs_point = 2'(point);
    period     = length;
    duty       = ratio;
    drift_rate = 0.0;
    cycles(3);
    @(negedge ctl_clk);
    rst_n = 1'b1;
    case_start = ref_cycles;
    cycles(2);
    if (fallback)
      write_register(CONTROL, 16'h0001);
  endtask

  task automatic set_mode(input bit fallback);
    write_register(CONTROL, {15'd0, fallback});
  endtask

  task automatic preset(input bit select, input int coarse_code, input int rise_code,
                        input int fall_code);
    write_register(CODE_FINE, {1'b0, 7'(fall_code), 1'b0, 7'(rise_code)});
    write_register(CODE_COARSE, {select, 10'd0, 5'(coarse_code)});
    write_register(STEP_RISE, {1'b0, 7'(count_high(0)), 1'b0, 7'(count_low(0))});
    write_register(STEP_FALL, {1'b0, 7'(count_high(1)), 1'b0, 7'(count_low(1))});
  endtask

  // Lock at 5.0 GHz and 45 % from a preset early_ps ahead of the pol 0 point at coarse 8
  task automatic lock_from_preset(input int place_code, input real early_ps, output int taken);
    bit ok;
    period = 200.0;
    duty   = 0.45;
    place(1'b0, 8, fine_rise[place_code]);
    reset_controller(0, 200.0, 0.45, 1'b0);
    preset_early(1'b0, 8, early_ps, ok);
    check(ok, $sformatf("setup: no preset codes %0.0f ps early", early_ps));
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock after the preset (%s)", codes_text()));
    run_cycles(64);
  endtask

  // Preset both codes early_ps ahead of the lock point of one polarity
  task automatic preset_early(input bit select, input int coarse_code, input real early_ps,
                              output bit ok);
    int rise_lock;
    int fall_lock;
    int rise_start;
    int fall_start;
    rise_lock  = lock_code(0, select, coarse_code, period, duty);
    fall_lock  = lock_code(1, select, coarse_code, period, duty);
    rise_start = rise_lock < 0 ? -1 : early_code(0, rise_lock, early_ps);
    fall_start = fall_lock < 0 ? -1 : early_code(1, fall_lock, early_ps);
    ok = rise_start >= 0 && fall_start >= 0;
    if (ok)
      preset(select, coarse_code, rise_start, fall_start);
  endtask

  // Wait for lock, up to limit reference cycles; -1 if it never came
  task automatic wait_lock(input int limit, output int taken);
    int start;
    start = ref_cycles;
    taken = -1;
    while (ref_cycles - start <= limit) begin
      @(posedge ctl_clk);
      #2;
      if (lock) begin
        taken = ref_cycles - start;
        break;
      end
    end
  endtask

  task automatic run_cycles(input int count);
    int start;
    start = ref_cycles;
    while (ref_cycles - start < count) begin
      @(posedge ctl_clk);
      #2;
    end
  endtask

  task automatic read_table(input int point, output logic [15:0] coarse_entry,
                            output logic [15:0] fine_entry);
    read_register(TABLE_COARSE + 4'(point), coarse_entry);
    read_register(TABLE_FINE + 4'(point), fine_entry);
  endtask

  function automatic string entry_text(logic [15:0] coarse_entry, logic [15:0] fine_entry);
    return $sformatf("valid %0d pol %0d coarse %0d rise %0d offset %0d (valid %0d)",
                     coarse_entry[15], coarse_entry[14], coarse_entry[4:0], fine_entry[6:0],
                     $signed(fine_entry[14:7]), fine_entry[15]);
  endfunction

  function automatic string codes_text();
    return $sformatf("pol %0d coarse %0d rise %0d fall %0d", pol, $countones(coarse), rise, fall);
  endfunction

  // Lock, no flags, and both edges on their reference edges; the first fault, or empty
  function automatic string lock_fault(bit double_edge);
    if (!lock)
      return $sformatf("lock low at %s (%s)", now_text(), codes_text());
    if (loss_of_lock)
      return $sformatf("loss_of_lock set at %s (%s)", now_text(), codes_text());
    if (out_of_range)
      return $sformatf("out_of_range set at %s (%s)", now_text(), codes_text());
    if (magnitude(rise_skew) > SKEW_LIMIT)
      return $sformatf("rise skew %0.2f ps outside %0.1f ps at %s (%s, %s)", rise_skew, SKEW_LIMIT,
                       now_text(), codes_text(), law_name);
    if (double_edge && magnitude(duty_error()) > DUTY_LIMIT)
      return $sformatf("duty error %0.2f points outside %0.1f at %s (%s)", duty_error(), DUTY_LIMIT,
                       now_text(), codes_text());
    return "";
  endfunction

  task automatic check_locked(input string where, input bit double_edge);
    string fault;
    run_cycles(64);
    fault = lock_fault(double_edge);
    check(fault == "", $sformatf("%s: %s", where, fault));
  endtask

  // Freeze, change the point and the frequency in either order, release
  int release_cycle = 0;

  task automatic dvfs(input int point, input real length, input bit point_first, input int gap);
    freeze = 1'b1;
    cycles(4);
    if (point_first) begin
      dvfs_point = 2'(point);
      run_cycles(gap);
      period = length;
    end else begin
      period = length;
      run_cycles(gap);
      dvfs_point = 2'(point);
    end
    cycles(4);
    @(negedge ctl_clk);
    #(period / 3.0);
    freeze = 1'b0;
    release_cycle = ref_cycles;
    if (tracing) $display("  trace release at point %0d", point);
  endtask

  // Relock after a release: lock must clear, then come back within RELOCK
  task automatic relock(input string where, output int taken);
    bit cleared;
    int start;
    start   = ref_cycles;
    cleared = 1'b0;
    taken   = -1;
    while (ref_cycles - start <= RELOCK + 64) begin
      @(posedge ctl_clk);
      #2;
      if (!lock) cleared = 1'b1;
      if (cleared && lock) begin
        taken = ref_cycles - release_cycle;
        break;
      end
    end
    check(cleared, $sformatf("%s: lock never cleared after the release at ref cycle %0d of the case",
                             where, release_cycle - case_start));
    check(taken >= 0 && taken <= RELOCK,
          $sformatf("%s: relock in %0d reference cycles against %0d (-1: none), released at ref cycle %0d of the case",
                    where, taken, RELOCK, release_cycle - case_start));
  endtask

  // ---------------------------------------------------------------------------
  // Insertion searches
  // ---------------------------------------------------------------------------

  // Insertion with a lock point near coarse_a at one frequency and near
  // coarse_b at another, of the wanted polarity (-1 for either), codes
  // kept off both ends
  task automatic find_pair(input real length_a, input int coarse_a, input int want_a,
                           input real length_b, input int coarse_b, input int want_b,
                           input real ratio, output bit found,
                           output bit pol_a, output int at_a, output bit pol_b, output int at_b);
    int rise_at;
    int fall_at;
    bit hit_a;
    bit hit_b;
    found = 1'b0;
    for (int half = 0; half < 5000 && !found; half++) begin
      insertion = half * 0.5;
      hit_a = 1'b0;
      hit_b = 1'b0;
      for (int select = 0; select < 2 && !hit_a; select++)
        for (int c = coarse_a - 1; c <= coarse_a + 1 && !hit_a; c++)
          if ((want_a < 0 || want_a == select) && c >= INNER_LOW && c <= INNER_HIGH
              && lock_setting(select[0], c, length_a, ratio, 40, TOP - 24, rise_at, fall_at)) begin
            hit_a = 1'b1;
            pol_a = select[0];
            at_a  = c;
          end
      for (int select = 0; select < 2 && hit_a && !hit_b; select++)
        for (int c = coarse_b - 1; c <= coarse_b + 1 && !hit_b; c++)
          if ((want_b < 0 || want_b == select) && c >= INNER_LOW && c <= INNER_HIGH
              && lock_setting(select[0], c, length_b, ratio, 40, TOP - 24, rise_at, fall_at)) begin
            hit_b = 1'b1;
            pol_b = select[0];
            at_b  = c;
          end
      found = hit_a && hit_b;
    end
  endtask

  // Lock cleared and set again, up to limit reference cycles; -1 if not
  task automatic wait_relock(input int limit, output int taken);
    bit cleared;
    int start;
    start   = ref_cycles;
    cleared = !lock;
    taken   = -1;
    while (ref_cycles - start <= limit) begin
      @(posedge ctl_clk);
      #2;
      if (!lock) cleared = 1'b1;
      if (cleared && lock) begin
        taken = ref_cycles - start;
        break;
      end
    end
  endtask

  // Locks at point 0 (length_a) and point 1 (length_b) by presets, each
  // stored in its entry; the first visit to point 1 searches
  task automatic two_points(input real length_a, input int coarse_a, input int want_a,
                            input real length_b, input int coarse_b, input int want_b,
                            input real ratio, output bit ready);
    bit found;
    bit pol_a;
    bit pol_b;
    int at_a;
    int at_b;
    bit ok;
    int taken;
    logic [15:0] coarse_entry;
    logic [15:0] fine_entry;
    ready = 1'b0;
    find_pair(length_a, coarse_a, want_a, length_b, coarse_b, want_b, ratio, found,
              pol_a, at_a, pol_b, at_b);
    check(found, "setup: no insertion gives both lock points");
    if (!found) return;
    $display("  insertion %0.1f ps: point 0 pol %0d coarse %0d, point 1 pol %0d coarse %0d",
             insertion, pol_a, at_a, pol_b, at_b);

    reset_controller(0, length_a, ratio, 1'b0);
    preset_early(pol_a, at_a, 8.0, ok);
    check(ok, "setup: no preset codes 8 ps early at point 0");
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock at point 0 after a preset (%s)", now_text()));
    run_cycles(32);
    read_table(0, coarse_entry, fine_entry);
    check(coarse_entry[15], $sformatf("setup: entry 0 not valid after lock at point 0 (%s)",
                                      entry_text(coarse_entry, fine_entry)));

    dvfs(1, length_b, 1'b1, 8);
    wait_relock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock after the first visit to point 1 (%s)", now_text()));
    run_cycles(32);
    preset_early(pol_b, at_b, 8.0, ok);
    check(ok, "setup: no preset codes 8 ps early at point 1");
    wait_relock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock at point 1 after a preset (%s)", now_text()));
    run_cycles(32);
    read_table(1, coarse_entry, fine_entry);
    check(coarse_entry[15] && coarse_entry[14] == pol_b && coarse_entry[4:0] == 5'(at_b),
          $sformatf("setup: entry 1 is %s after lock at pol %0d coarse %0d (now %s)",
                    entry_text(coarse_entry, fine_entry), pol_b, at_b, codes_text()));
    ready = taken >= 0 && !tile_hold;
    check(!tile_hold, "setup: tile_hold still high after both locks");
  endtask

  // ---------------------------------------------------------------------------
  // Lock from reset
  // ---------------------------------------------------------------------------

  // One polarity's lock point inside the inner span and none of the other's,
  // at the insertion that leaves the widest margin
  task automatic lock_from_reset(input bit select);
    int  taken;
    real best;
    real best_insertion;
    real margin;
    real position;
    real other;
    begin_case("spec", $sformatf("lock_from_reset_pol%0d", select));
    line_ff(1'b0, 0.0);
    period = 312.5;
    duty   = 0.5;
    best   = -1.0;
    best_insertion = 0.0;
    for (int tenth = 0; tenth < 3125; tenth++) begin
      insertion = tenth * 0.1;
      if (lock_points(select, period, duty, 3.0, 14.0, 8.5, position) != 1
          || feasible(select, period, duty, INNER_LOW, INNER_HIGH) == 0)
        continue;
      margin = 1.0e9;
      if (lock_points(!select, period, duty, -8.0, 25.0, 8.5, other) > 0)
        margin = other < 8.5 ? INNER_LOW - other : other - INNER_HIGH;
      if (margin > best) begin
        best = margin;
        best_insertion = insertion;
      end
    end
    insertion = best_insertion;
    check(best > 0.0, $sformatf("setup: no insertion isolates a pol %0d lock point", select));
    void'(lock_points(select, period, duty, 3.0, 14.0, 8.5, position));
    $display("  insertion %0.1f ps: pol %0d point at coarse %0.1f, pol %0d points %0.1f coarse steps outside",
             insertion, select, position, !select, best);

    reset_controller(0, 312.5, 0.5, 1'b0);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock within %0d reference cycles of reset (%s, ff fit, 3.2 GHz)",
                                LOCK_LIMIT, codes_text()));
    check(!tile_hold, $sformatf("tile_hold still high at lock (%s)", now_text()));
    check(pol == select, $sformatf("locked in pol %0d, but only pol %0d has a lock point in the inner span",
                                   pol, select));
    check_locked("after lock", 1'b1);
    $display("  lock from reset, pol %0d: %0d reference cycles, %s", select, taken, codes_text());
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // R1: lock point near a line end
  // ---------------------------------------------------------------------------

  // An inverting lock point between the first two probes (or the last two)
  // whose fall code cannot fit there, and a pol 0 point further in
  task automatic line_end(input bit upper);
    int  taken;
    bit  found;
    real position;
    real other;
    real lengths [3];
    begin_case("R1", upper ? "lock_point_high_end" : "lock_point_low_end");
    lengths = '{312.5, 250.0, 200.0};
    duty    = upper ? 0.55 : 0.45;
    found   = 1'b0;

    // The fitted line first, then the narrowest fine span the architecture
    // allows (one coarse step, 31.25 ps, 8 ps of distortion and two steps)
    for (int f = 0; f < 6 && !found; f++) begin
      if (f < 3) line_ff(1'b0, 0.0);
      else       line_linear(0.43, 13.0, upper ? -8.0 : 8.0);
      period = lengths[f % 3];
      for (int tenth = 0; tenth < int'(period * 10.0) && !found; tenth++) begin
        insertion = tenth * 0.1;
        if (lock_points(1'b1, period, duty, upper ? 15.2 : 1.2, upper ? 15.8 : 1.8,
                        upper ? 15.5 : 1.5, position) != 1)
          continue;
        if (feasible(1'b1, period, duty, upper ? INNER_HIGH - 1 : INNER_LOW,
                     upper ? INNER_HIGH : INNER_LOW + 1) != 0)
          continue;
        if (lock_points(1'b0, period, duty, upper ? 2.0 : 3.0, upper ? 14.0 : 15.0, 8.5, other) == 0)
          continue;
        found = feasible(1'b0, period, duty, INNER_LOW + 1, INNER_HIGH - 1) > 0;
      end
    end
    check(found, "setup: no frequency from 3.2 to 5.0 GHz gives an infeasible end point and a pol 0 point inside");
    if (found) begin
      $display("  %s, %0.1f GHz, %0.0f %% duty, insertion %0.1f ps: pol 1 point at coarse %0.1f with no fall code, pol 0 point at %0.1f",
               law_name, 1000.0 / period, 100.0 * duty, insertion, position, other);
      reset_controller(0, period, duty, 1'b0);
      wait_lock(LOCK_LIMIT, taken);
      check(!out_of_range, $sformatf("out_of_range set at %s although a pol 0 lock point lies at coarse %0.1f (%s)",
                                     now_text(), other, codes_text()));
      check(taken >= 0, $sformatf("no lock within %0d reference cycles of reset (%s)", LOCK_LIMIT, codes_text()));
      check_locked("after lock", 1'b1);
      $display("  locked in %0d reference cycles at %s", taken, codes_text());
    end
    end_case();
  endtask

  // Every insertion on a 1 ps grid from reset, with 8 ps of distortion at
  // 45 % and -8 ps at 55 %. At 3.2 GHz the inner span holds a lock point at
  // every insertion, and the controller must lock there. At 2.5 GHz (ff fit
  // only) each insertion that leaves no edge crossing in the inner span, for
  // either edge or polarity, must raise out_of_range. A search that gives up
  // a transition shows in STATUS as a return from the count or tracking to
  // the search; those runs are counted only.
  task automatic next_transition(input bit slow);
    real   distortions [2];
    real   duties [2];
    real   lengths [2];
    string fit;
    int    runs [2];
    int    judged [2];
    int    passed [2];
    int    given_up;
    int    longest;
    begin_case("R1", slow ? "next_transition_ss" : "next_transition_after_pin");
    distortions = '{8.0, -8.0};
    duties      = '{0.45, 0.55};
    lengths     = '{312.5, 400.0};
    fit         = slow ? "ss fit" : "ff fit";
    runs        = '{0, 0};
    judged      = '{0, 0};
    passed      = '{0, 0};
    given_up    = 0;
    longest     = 0;
    for (int f = 0; f < (slow ? 1 : 2); f++)
      for (int line = 0; line < 2; line++)
        for (int ps = 0; ps < int'(lengths[f]); ps++) begin
          int   taken;
          bit   gave_up;
          int   point [2];
          bit   ok;
          logic [15:0] status;
          if (slow) line_ss(1'b1, distortions[line]);
          else      line_ff(1'b1, distortions[line]);
          period    = lengths[f];
          duty      = duties[line];
          insertion = ps;
          runs[f]++;
          if (f == 1 && crossing_margin(period, duty) <= 0.0)
            continue;
          point[0] = inner_point(1'b0, period, duty);
          point[1] = inner_point(1'b1, period, duty);
          if (f == 0 && point[0] < 0 && point[1] < 0) begin
            check(1'b0, $sformatf("setup: %s, insertion %0d ps, %0.0f ps distortion: no lock point in the inner span",
                                  fit, ps, distortions[line]));
            continue;
          end
          judged[f]++;

          reset_controller(0, period, duty, 1'b0);
          gave_up  = 1'b0;
          taken    = -1;
          for (int k = 0; k < 2 * LOCK_LIMIT / 8 && taken < 0 && !out_of_range; k++) begin
            logic [3:0] state_was;
            read_register(STATUS, status);
            state_was = status[8:5];
            @(posedge ctl_clk);
            #2;
            read_register(STATUS, status);
            if ((state_was == STATE_TRACK || state_was == STATE_COUNT) && status[8:5] == STATE_SEARCH)
              gave_up = 1'b1;
            if (lock) taken = ref_cycles - case_start;
          end
          if (gave_up && f == 0) given_up++;
          if (tracing)
            $display("  %s %0.1f GHz %0.0f ps, %0.0f %%, insertion %0d ps: points at coarse %0d (pol 0) and %0d (pol 1), %0s",
                     fit, 1000.0 / period, distortions[line], 100.0 * duty, ps, point[0], point[1],
                     taken >= 0 ? codes_text() : out_of_range ? "out_of_range" : "no lock");

          if (f == 1) begin
            ok = out_of_range && taken < 0;
            check(ok, $sformatf("%s, 2.5 GHz, insertion %0d ps, %0.0f ps distortion: %0s with no lock point in the inner span (%s)",
                                fit, ps, distortions[line],
                                taken >= 0 ? "lock" : "no out_of_range", codes_text()));
          end else begin
            ok = !out_of_range && taken >= 0 && taken <= LOCK_LIMIT;
            check(ok, $sformatf("%s, insertion %0d ps, %0.0f ps distortion: %0s, taken %0d reference cycles, although pol 0 can lock at coarse %0d and pol 1 at %0d (-1: none) (%s)",
                                fit, ps, distortions[line], out_of_range ? "out_of_range" : "no lock in time",
                                taken, point[0], point[1], codes_text()));
            if (taken > longest) longest = taken;
            if (ok) begin
              int misses_before;
              misses_before = checks_failed;
              check_locked($sformatf("%s, insertion %0d ps, %0.0f ps distortion", fit, ps, distortions[line]), 1'b1);
              ok = checks_failed == misses_before;
            end
          end
          if (ok) passed[f]++;
        end
    $display("  %s, 3.2 GHz: %0d insertions, %0d with a lock point in the inner span, %0d locked, %0d with a transition given up, longest lock %0d reference cycles",
             fit, runs[0], judged[0], passed[0], given_up, longest);
    if (!slow) begin
      $display("  %s, 2.5 GHz: %0d insertions, %0d with no edge crossing in the inner span, %0d raised out_of_range",
               fit, runs[1], judged[1], passed[1]);
      check(judged[1] > 0, "setup: no 2.5 GHz insertion leaves the inner span without an edge crossing");
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR3: step count
  // ---------------------------------------------------------------------------

  task automatic step_count(input string name, input real fine_ps, input real coarse_ps);
    int  taken;
    real expected;
    logic [15:0] rise_counts;
    logic [15:0] fall_counts;
    begin_case("DR3", name);
    line_linear(fine_ps, coarse_ps, 0.0);
    expected = coarse_ps / fine_ps;
    for (int k = 0; k < 5; k++) begin
      period = 200.0;
      duty   = 0.5;
      place(1'b0, 8, fine_rise[64] + k * coarse_ps / 5.0);
      reset_controller(0, 200.0, 0.5, 1'b0);
      wait_lock(LOCK_LIMIT, taken);
      run_cycles(16);
      read_register(STEP_RISE, rise_counts);
      read_register(STEP_FALL, fall_counts);
      check(taken >= 0, $sformatf("insertion %0.1f ps (%0d/5 step): no lock within %0d reference cycles (%s)",
                                  insertion, k, LOCK_LIMIT, codes_text()));
      check(magnitude(rise_counts[6:0] - expected) <= 2.0 && magnitude(rise_counts[14:8] - expected) <= 2.0
            && magnitude(fall_counts[6:0] - expected) <= 2.0 && magnitude(fall_counts[14:8] - expected) <= 2.0,
            $sformatf("insertion %0d/5 step: counts rise %0d/%0d fall %0d/%0d against %0.1f fine steps a coarse step",
                      k, rise_counts[6:0], rise_counts[14:8], fall_counts[6:0], fall_counts[14:8], expected));
      $display("  %0d/5 step: lock %0d cycles, counts rise %0d/%0d fall %0d/%0d, expected %0.1f",
               k, taken, rise_counts[6:0], rise_counts[14:8], fall_counts[6:0], fall_counts[14:8], expected);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR4: widest late window
  // ---------------------------------------------------------------------------

  task automatic late_window(input real distortion, input bit at_first);
    int  taken;
    logic [15:0] data;
    bit  start_pol;
    real lock_delay;
    begin_case("DR4", $sformatf("late_window_%0s_%0s", distortion > 0.0 ? "plus" : "minus",
                                at_first ? "after_probe1" : "over_probe1"));
    line_ff(1'b1, distortion);
    period = 312.5;
    duty   = 0.45;
    reset_controller(0, period, duty, 1'b0);
    read_register(CODE_COARSE, data);
    start_pol = data[15];

    // The late window of the starting polarity opens at its lock point
    lock_delay = at_first ? fine_rise[64] + 1.0 : fine_rise[64] - 1.0;
    place(start_pol, INNER_LOW, lock_delay);
    reset_controller(0, period, duty, 1'b0);
    $display("  start pol %0d, late window %0.1f ps, inner span %0.1f ps, feasible lock codes pol 0 %0d pol 1 %0d",
             start_pol, (start_pol ? duty : 1.0 - duty) * period
                        - (base_fall[start_pol] - base_rise[start_pol]),
             (INNER_HIGH - INNER_LOW) * step_rise, feasible(1'b0, period, duty, INNER_LOW, INNER_HIGH),
             feasible(1'b1, period, duty, INNER_LOW, INNER_HIGH));
    check(feasible(1'b0, period, duty, INNER_LOW, INNER_HIGH) + feasible(1'b1, period, duty, INNER_LOW, INNER_HIGH) > 0,
          "setup: no coarse code of the inner span can lock both edges");
    wait_lock(LOCK_LIMIT, taken);
    check(!out_of_range, $sformatf("out_of_range set at %s", now_text()));
    check(taken >= 0, $sformatf("no lock within %0d reference cycles (%s)", LOCK_LIMIT, codes_text()));
    check_locked("after lock", 1'b1);
    end_case();
  endtask

  // The review's own case: an inner span of 172 ps, under the 184 ps that the
  // architecture now requires, so that the late window of the starting
  // polarity covers every probe and only the search in the other polarity
  // can find the lock point
  task automatic late_window_short_span();
    int  taken;
    logic [15:0] data;
    bit  start_pol;
    real window;
    begin_case("DR4", "late_window_over_all_probes");
    line_ff(1'b1, -8.0);
    step_rise = 172.0 / (INNER_HIGH - INNER_LOW);
    step_fall = step_rise;
    law_name  = "ff fit, 172 ps inner span";
    period = 312.5;
    duty   = 0.45;
    reset_controller(0, period, duty, 1'b0);
    read_register(CODE_COARSE, data);
    start_pol = data[15];
    window = (start_pol ? duty : 1.0 - duty) * period - (base_fall[start_pol] - base_rise[start_pol]);
    place(start_pol, INNER_LOW, fine_rise[64] - 0.5 * (window - 172.0));
    $display("  start pol %0d, late window %0.1f ps over an inner span of 172.0 ps, feasible lock codes pol 0 %0d pol 1 %0d",
             start_pol, window, feasible(1'b0, period, duty, INNER_LOW, INNER_HIGH),
             feasible(1'b1, period, duty, INNER_LOW, INNER_HIGH));
    premise("with the short span");
    reset_controller(0, period, duty, 1'b0);
    wait_lock(LOCK_LIMIT, taken);
    check(!out_of_range, $sformatf("out_of_range set at %s; every probe of pol %0d reads late, so the search must repeat in the other polarity",
                                   now_text(), start_pol));
    check(taken >= 0, $sformatf("no lock within %0d reference cycles (%s)", LOCK_LIMIT, codes_text()));
    check_locked("after lock", 1'b1);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR5: reload that flips pol
  // ---------------------------------------------------------------------------

  task automatic flip_reload();
    bit ready;
    int taken;
    bit flip_seen;
    bit fall_met;
    int flip_fall;
    int flip_rise;
    bit cleared;
    bit hold_seen;
    begin_case("DR5", "reload_flips_pol");
    line_ss_measured(2.0);
    two_points(312.5, 12, 1, 200.0, 4, 0, 0.45, ready);
    if (ready) begin
      for (int leg = 0; leg < 2; leg++) begin
        bit pol_before;
        pol_before = pol;
        dvfs(leg == 0 ? 0 : 1, leg == 0 ? 312.5 : 200.0, 1'b1, 8);
        flip_seen = 1'b0;
        fall_met  = 1'b1;
        cleared   = 1'b0;
        taken     = -1;
        hold_seen = 1'b0;
        for (int k = 0; k < 40; k++) begin
          logic [6:0] rise_was;
          logic [6:0] fall_was;
          bit         pol_was;
          rise_was = rise;
          fall_was = fall;
          pol_was  = pol;
          @(posedge ctl_clk);
          #2;
          if (tile_hold) hold_seen = 1'b1;
          if (!lock) cleared = 1'b1;
          if (cleared && lock && taken < 0) taken = ref_cycles - release_cycle;
          if (pol != pol_was && !flip_seen) begin
            flip_seen = 1'b1;
            fall_met  = fall_was == rise_was;
            flip_rise = rise_was;
            flip_fall = fall_was;
          end
        end
        check(!hold_seen, $sformatf("leg %0d: tile_hold high during a reload from a valid entry", leg));
        check(flip_seen, $sformatf("leg %0d: pol did not change on a reload between entries of opposite pol (pol %0d)",
                                   leg, pol_before));
        check(!flip_seen || fall_met,
              $sformatf("leg %0d: pol flipped with fall %0d and rise %0d; the fall code must reach the rise code first",
                        leg, flip_fall, flip_rise));
        check(taken >= 0 && taken <= RELOCK,
              $sformatf("leg %0d: relock %0d reference cycles after the release against %0d (-1: none in 320)",
                        leg, taken, RELOCK));
        $display("  leg %0d: pol %0d to %0d, relock in %0d reference cycles", leg, pol_before, pol, taken);
        check_locked($sformatf("leg %0d", leg), 1'b1);
      end
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR6: point and mode changes
  // ---------------------------------------------------------------------------

  task automatic point_changes();
    int taken;
    bit stored;
    logic [15:0] entry0_c, entry0_f, entry1_c, entry1_f;
    logic [15:0] now_c, now_f, code_c;
    bit moved_entry;
    bit hold_seen;

    begin_case("DR6", "first_visit");
    line_tt(2.0);
    period = 200.0;
    duty   = 0.45;
    insertion = 37.0;
    premise("at the start");
    reset_controller(0, 200.0, 0.45, 1'b0);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock at point 0 from reset (%s)", codes_text()));
    run_cycles(64);
    read_table(0, entry0_c, entry0_f);
    check(entry0_c[15], $sformatf("entry 0 not valid after lock at point 0 (%s)", entry_text(entry0_c, entry0_f)));

    dvfs(1, 312.5, 1'b1, 8);
    moved_entry = 1'b0;
    hold_seen   = 1'b0;
    stored      = 1'b0;
    taken       = -1;
    for (int k = 0; k < LOCK_LIMIT / 8; k++) begin
      @(posedge ctl_clk);
      #2;
      if (tile_hold) hold_seen = 1'b1;
      read_table(0, now_c, now_f);
      if (now_c != entry0_c || now_f != entry0_f) moved_entry = 1'b1;
      read_table(1, now_c, now_f);
      if (!lock && now_c[15]) stored = 1'b1;
      if (k >= 4 && lock) begin
        taken = ref_cycles - release_cycle;
        break;
      end
    end
    check(hold_seen, "the empty entry of point 1 did not start a search under tile_hold");
    check(!moved_entry, "entry 0 changed while the point changed");
    check(!stored, "entry 1 written before lock rose at point 1");
    check(taken >= 0, $sformatf("no lock at point 1 within %0d reference cycles (%s)", LOCK_LIMIT, codes_text()));
    run_cycles(16);
    read_table(1, entry1_c, entry1_f);
    read_register(CODE_COARSE, code_c);
    check(entry1_c[15] && entry1_c[14] == code_c[15] && entry1_c[4:0] == code_c[4:0],
          $sformatf("entry 1 (%s) does not hold the lock codes (%s)", entry_text(entry1_c, entry1_f), codes_text()));
    check_locked("point 1", 1'b1);
    end_case();

    begin_case("DR6", "return_visit");
    read_table(1, entry1_c, entry1_f);
    dvfs(0, 200.0, 1'b1, 8);
    hold_seen   = 1'b0;
    moved_entry = 1'b0;
    for (int k = 0; k < 6; k++) begin
      @(posedge ctl_clk);
      #2;
      if (tile_hold) hold_seen = 1'b1;
    end
    relock("return to point 0", taken);
    read_table(1, now_c, now_f);
    check(now_c == entry1_c && now_f == entry1_f,
          $sformatf("entry 1 changed on the return to point 0: %s, was %s", entry_text(now_c, now_f),
                    entry_text(entry1_c, entry1_f)));
    check(!hold_seen, "tile_hold rose on a return to a valid entry");
    check_locked("point 0", 1'b1);
    end_case();

    begin_case("DR6", "mode_change_while_locked");
    run_cycles(64);
    read_table(0, entry0_c, entry0_f);
    check(entry0_f[15], $sformatf("entry 0 has no valid fall offset after a double-edge lock (%s)",
                                  entry_text(entry0_c, entry0_f)));
    set_mode(1'b1);
    cycles(2);
    check(!lock, $sformatf("lock still set two cycles after the mode change (%s)", now_text()));
    read_table(0, now_c, now_f);
    check(now_f[15] == entry0_f[15] && now_f[14:7] == entry0_f[14:7],
          $sformatf("fall offset of entry 0 changed by the mode change: %s, was %s",
                    entry_text(now_c, now_f), entry_text(entry0_c, entry0_f)));
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock in the fallback mode (%s)", codes_text()));
    check_locked("fallback", 1'b0);
    check(fall == rise, $sformatf("fall %0d does not follow rise %0d in the fallback mode", fall, rise));
    end_case();

    begin_case("DR6", "fallback_round_trip");
    read_table(0, now_c, now_f);
    check(now_f[15] && now_f[14:7] == entry0_f[14:7],
          $sformatf("fallback lock lost the fall offset of entry 0: %s, was %s",
                    entry_text(now_c, now_f), entry_text(entry0_c, entry0_f)));
    set_mode(1'b0);
    hold_seen = 1'b0;
    for (int k = 0; k < 6; k++) begin
      @(posedge ctl_clk);
      #2;
      if (tile_hold) hold_seen = 1'b1;
    end
    wait_lock(RELOCK, taken);
    check(taken >= 0, $sformatf("no double-edge relock within %0d reference cycles after the round trip (%s)",
                                RELOCK, codes_text()));
    check(!hold_seen, "the double-edge return searched although the entry kept its fall offset");
    check_locked("double-edge after the round trip", 1'b1);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR7: restart and tile_hold
  // ---------------------------------------------------------------------------

  task automatic restart_locked();
    int taken;
    begin_case("DR7", "restart_while_locked");
    line_ff(1'b0, 0.0);
    period = 200.0;
    duty   = 0.5;
    insertion = 61.0;
    premise("at the start");
    reset_controller(0, 200.0, 0.5, 1'b0);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock from reset (%s)", codes_text()));
    run_cycles(32);
    write_register(CONTROL, 16'h0002);
    check(tile_hold, $sformatf("tile_hold low in the cycle after the restart (%s)", now_text()));
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock within %0d reference cycles of the restart (%s)", LOCK_LIMIT, codes_text()));
    check(!tile_hold, "tile_hold high after the lock that ended the search");
    check_locked("after the restart", 1'b1);
    end_case();
  endtask

  task automatic restart_searching();
    int taken;
    int start_coarse;
    bit moving;
    begin_case("DR7", "restart_during_search");
    line_ff(1'b0, 0.0);
    period = 200.0;
    duty   = 0.5;
    insertion = 23.0;
    premise("at the start");
    reset_controller(0, 200.0, 0.5, 1'b0);
    start_coarse = $countones(coarse);
    moving = 1'b0;
    for (int k = 0; k < 24 && !moving; k++) begin
      cycles(1);
      moving = $countones(coarse) != start_coarse;
    end
    check(moving, "setup: no search move seen after reset");
    cycles(1);
    check(!lock, "setup: locked before the restart");
    write_register(CONTROL, 16'h0002);
    check(tile_hold, $sformatf("tile_hold low after a restart during the search (%s)", now_text()));
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock within %0d reference cycles of the restart (%s)", LOCK_LIMIT, codes_text()));
    check(!out_of_range, "out_of_range set by a restart during the search");
    check_locked("after the restart", 1'b1);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR1: settling of 20 ps
  // ---------------------------------------------------------------------------

  // law 0: ff 1/I near code 0 (0.23 ps steps), 1 and 2: even 0.5 and 1.0 ps
  // steps, 3: ss 1/I near code 127 (1.15 ps steps)
  task automatic settling(input string name, input int law);
    int rise_lock;
    int rise_start;
    int fall_lock;
    int fall_start;
    int settled;
    begin_case("DR1", name);
    case (law)
      0:       line_ff_measured(0.0);
      1:       line_linear(0.5, 18.4, 0.0);
      2:       line_linear(1.0, 18.4, 0.0);
      default: line_ss_measured(0.0);
    endcase
    code_lag = CODE_LAG_SS;
    period = 200.0;
    duty   = 0.45;

    // Lock code 20 ps above the start code, moved up until the fall code has
    // room too
    rise_start = law == 0 ? 4 : law == 3 ? 100 : 40;
    fall_start = -1;
    while (fall_start < 0 && rise_start < TOP) begin
      rise_lock = rise_start;
      while (rise_lock < TOP && fine_rise[rise_lock] - fine_rise[rise_start] < 20.0)
        rise_lock++;
      place(1'b0, 8, fine_rise[rise_lock]);
      fall_lock  = lock_code(1, 1'b0, 8, period, duty);
      fall_start = fall_lock < 0 ? -1 : early_code(1, fall_lock, 20.0);
      if (fall_start < 0) rise_start++;
    end
    check(fall_start >= 0, "setup: fall code 20 ps early is outside the span");
    $display("  %s: rise %0d to %0d (steps %0.2f to %0.2f ps), fall %0d to %0d",
             law_name, rise_start, rise_lock, fine_step(0, rise_start), fine_step(0, rise_lock),
             fall_start, fall_lock);

    reset_controller(0, 200.0, 0.45, 1'b0);
    preset(1'b0, 8, rise_start, fall_start < 0 ? rise_start : fall_start);
    last_bad = ref_cycles;
    run_cycles(320 - (ref_cycles - case_start));
    settled = last_bad - case_start + 1;
    check(settled <= 224, $sformatf("skew outside %0.1f ps or duty outside %0.1f points until reference cycle %0d after reset, limit 224",
                                    SKEW_LIMIT, DUTY_LIMIT, settled));
    check(lock && !loss_of_lock && !out_of_range,
          $sformatf("flags at 320 cycles: lock %0d loss_of_lock %0d out_of_range %0d", lock, loss_of_lock, out_of_range));
    $display("  settled at reference cycle %0d after reset, %s", settled, codes_text());
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // L2: two-value toggle in lock
  // ---------------------------------------------------------------------------

  // ff 1/I near code 12 (smallest steps) or ss 1/I near code 120 (largest),
  // lock point halfway between two rise codes, both codes preset four codes
  // above their lock codes so that acquisition stays off both ends
  task automatic lock_toggle(input string name, input bit largest);
    int rise_lock;
    int fall_lock;
    int taken;
    begin_case("L2", name);
    if (largest) line_ss_measured(2.0);
    else         line_ff_measured(-2.0);
    code_lag = CODE_LAG_SS;
    period = 200.0;
    duty   = 0.45;
    rise_lock = largest ? 120 : 12;
    // place() sets the lock point 0.1 ps below the delay it is given
    place(1'b0, 8, 0.5 * (fine_rise[rise_lock] + fine_rise[rise_lock + 1]) + 0.1);
    fall_lock = lock_code(1, 1'b0, 8, period, duty);
    check(fall_lock >= 8 && fall_lock <= TOP - 8, $sformatf("setup: fall lock code %0d within 8 of an end", fall_lock));
    $display("  %s: rise lock between %0d and %0d (step %0.2f ps), fall lock near %0d (step %0.2f ps)",
             law_name, rise_lock, rise_lock + 1, fine_step(0, rise_lock), fall_lock, fine_step(1, fall_lock));

    reset_controller(0, 200.0, 0.45, 1'b0);
    preset(1'b0, 8, rise_lock + 4, fall_lock < 0 ? rise_lock + 4 : fall_lock + 4);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock within %0d reference cycles of the preset (%s)", LOCK_LIMIT, codes_text()));
    check(taken < 0 || ($countones(coarse) == 8 && rise >= rise_lock - 1 && rise <= rise_lock + 2),
          $sformatf("setup: locked at %s, away from the lock point at coarse 8", codes_text()));

    // From the lock edge on, each code holds each of its two values for
    // exactly 16 reference cycles
    if (taken >= 0) begin
      int rise_low, rise_high, fall_low, fall_high;
      int rise_changes, fall_changes;
      int rise_last, fall_last;
      int rise_held, fall_held;
      int coarse_at_lock;
      bit unlocked;
      rise_low = rise;  rise_high = rise;
      fall_low = fall;  fall_high = fall;
      rise_changes = 0; fall_changes = 0;
      rise_last = ref_cycles; fall_last = ref_cycles;
      rise_held = 0;    fall_held = 0;
      coarse_at_lock = $countones(coarse);
      unlocked = 1'b0;
      for (int cycle = 0; cycle < 64; cycle++) begin
        int rise_was;
        int fall_was;
        rise_was = rise;
        fall_was = fall;
        @(posedge ctl_clk);
        #2;
        if (!lock) unlocked = 1'b1;
        if (int'(rise) < rise_low)  rise_low  = rise;
        if (int'(rise) > rise_high) rise_high = rise;
        if (int'(fall) < fall_low)  fall_low  = fall;
        if (int'(fall) > fall_high) fall_high = fall;
        if (int'(rise) != rise_was) begin
          if (rise_changes > 0 && ref_cycles - rise_last != 16 && rise_held == 0)
            rise_held = ref_cycles - rise_last;
          rise_changes++;
          rise_last = ref_cycles;
        end
        if (int'(fall) != fall_was) begin
          if (fall_changes > 0 && ref_cycles - fall_last != 16 && fall_held == 0)
            fall_held = ref_cycles - fall_last;
          fall_changes++;
          fall_last = ref_cycles;
        end
      end
      check(!unlocked, $sformatf("lock dropped in the 64 controller cycles after lock (%s)", codes_text()));
      check($countones(coarse) == coarse_at_lock, $sformatf("coarse moved from %0d to %0d after lock",
                                                            coarse_at_lock, $countones(coarse)));
      check(rise_high - rise_low == 1 && fall_high - fall_low == 1,
            $sformatf("after lock rise took %0d to %0d and fall %0d to %0d, expected two adjacent values each",
                      rise_low, rise_high, fall_low, fall_high));
      check(rise_held == 0 && fall_held == 0 && rise_changes >= 31 && fall_changes >= 31,
            $sformatf("after lock rise changed %0d times and fall %0d times in 64 controller cycles, first hold other than 16 reference cycles rise %0d fall %0d (0 for none), where a 32-cycle toggle changes every 16",
                      rise_changes, fall_changes, rise_held, fall_held));
      $display("  lock after %0d reference cycles, then rise %0d/%0d with %0d changes, fall %0d/%0d with %0d changes in 64 controller cycles",
               taken, rise_low, rise_high, rise_changes, fall_low, fall_high, fall_changes);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // DR10: relock on the first reversal
  // ---------------------------------------------------------------------------

  task automatic first_reversal();
    bit ready;
    int taken;
    begin_case("DR10", "relock_longest_walk");
    line_ff(1'b0, 0.0);
    two_points(200.0, 1, -1, 312.5, 16, -1, 0.5, ready);
    if (ready) begin
      for (int leg = 0; leg < 2; leg++) begin
        int  walk_end;
        int  reversed_rise;
        int  reversed_fall;
        int  last_rise_move;
        int  last_fall_move;
        int  lock_at;
        int  cycle;
        int  coarse_was;
        int  rise_was;
        int  fall_was;
        bit  cleared;
        dvfs(leg == 0 ? 0 : 1, leg == 0 ? 200.0 : 312.5, 1'b0, 8);
        walk_end = -1;
        reversed_rise = -1;
        reversed_fall = -1;
        last_rise_move = 0;
        last_fall_move = 0;
        lock_at = -1;
        cleared = 1'b0;
        for (cycle = 0; cycle < 40 && lock_at < 0; cycle++) begin
          coarse_was = $countones(coarse);
          rise_was   = rise;
          fall_was   = fall;
          @(posedge ctl_clk);
          #2;
          if ($countones(coarse) != coarse_was) walk_end = cycle;
          if (walk_end >= 0 && cycle > walk_end) begin
            if (int'(rise) != rise_was) begin
              if (last_rise_move != 0 && (int'(rise) > rise_was) != (last_rise_move > 0) && reversed_rise < 0)
                reversed_rise = cycle;
              last_rise_move = int'(rise) > rise_was ? 1 : -1;
            end
            if (int'(fall) != fall_was) begin
              if (last_fall_move != 0 && (int'(fall) > fall_was) != (last_fall_move > 0) && reversed_fall < 0)
                reversed_fall = cycle;
              last_fall_move = int'(fall) > fall_was ? 1 : -1;
            end
          end
          if (!lock) cleared = 1'b1;
          if (cleared && lock) lock_at = cycle;
        end
        taken = ref_cycles - release_cycle;
        check(lock_at >= 0 && taken <= RELOCK,
              $sformatf("leg %0d: relock %0d reference cycles after the release (lock %0s) against %0d",
                        leg, taken, lock_at >= 0 ? "set" : "not set", RELOCK));
        check(lock_at < 0 || reversed_rise < 0 || reversed_fall < 0
              || lock_at <= (reversed_rise > reversed_fall ? reversed_rise : reversed_fall) + 2,
              $sformatf("leg %0d: lock at controller cycle %0d, first reversals at %0d (rise) and %0d (fall)",
                        leg, lock_at, reversed_rise, reversed_fall));
        $display("  leg %0d: walk ends at cycle %0d, reversals %0d/%0d, lock at cycle %0d, %0d reference cycles",
                 leg, walk_end, reversed_rise, reversed_fall, lock_at, taken);
        check_locked($sformatf("leg %0d", leg), 1'b1);
      end
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // R2: fallback first, then double-edge
  // ---------------------------------------------------------------------------

  task automatic fallback_first();
    int taken;
    logic [15:0] entry_c, entry_f;
    int offset;
    begin_case("R2", "fallback_then_double_edge");
    line_ss_measured(3.0);
    period = 200.0;
    duty   = 0.45;
    insertion = 80.0;
    premise("at the start");
    reset_controller(0, 200.0, 0.45, 1'b1);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock in the fallback mode from reset (%s)", codes_text()));
    run_cycles(32);
    check(fall == rise, $sformatf("fall %0d does not follow rise %0d in the fallback mode", fall, rise));
    read_table(0, entry_c, entry_f);
    check(entry_c[15] && !entry_f[15],
          $sformatf("fallback lock should leave a valid entry without a fall offset: %s", entry_text(entry_c, entry_f)));
    set_mode(1'b0);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no double-edge lock after the fallback lock (%s)", codes_text()));
    check_locked("double-edge", 1'b1);
    read_table(0, entry_c, entry_f);
    offset = $signed(entry_f[14:7]);
    offset = offset - (int'(fall) - int'(rise));
    check(entry_f[15] && offset >= -2 && offset <= 2,
          $sformatf("double-edge lock stored %s against codes %s", entry_text(entry_c, entry_f), codes_text()));
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // R4: freeze around the frequency change
  // ---------------------------------------------------------------------------

  task automatic freeze_order(input bit point_first);
    bit ready;
    int taken;
    logic [15:0] a_c, a_f, b_c, b_f, now_c, now_f;
    int frozen_coarse;
    int frozen_rise;
    int frozen_fall;
    bit held;
    begin_case("R4", point_first ? "point_before_frequency" : "frequency_before_point");
    line_tt(2.0);
    two_points(200.0, 4, -1, 312.5, 12, -1, 0.5, ready);
    if (ready) begin
      read_table(0, a_c, a_f);
      read_table(1, b_c, b_f);
      freeze = 1'b1;
      cycles(4);
      frozen_coarse = $countones(coarse);
      frozen_rise   = rise;
      frozen_fall   = fall;
      held = 1'b1;
      if (point_first) dvfs_point = 2'd0;
      else             period = 200.0;
      for (int k = 0; k < 625; k++) begin
        cycles(1);
        if ($countones(coarse) != frozen_coarse || int'(rise) != frozen_rise || int'(fall) != frozen_fall)
          held = 1'b0;
      end
      if (point_first) period = 200.0;
      else             dvfs_point = 2'd0;
      for (int k = 0; k < 8; k++) begin
        cycles(1);
        if ($countones(coarse) != frozen_coarse || int'(rise) != frozen_rise || int'(fall) != frozen_fall)
          held = 1'b0;
      end
      check(held, $sformatf("codes moved while freeze was high (%s, frozen at coarse %0d rise %0d fall %0d)",
                            codes_text(), frozen_coarse, frozen_rise, frozen_fall));
      read_table(0, now_c, now_f);
      check(now_c == a_c && now_f == a_f, $sformatf("entry 0 changed during the freeze: %s, was %s",
                                                    entry_text(now_c, now_f), entry_text(a_c, a_f)));
      read_table(1, now_c, now_f);
      check(now_c == b_c && now_f == b_f, $sformatf("entry 1 changed during the freeze: %s, was %s",
                                                    entry_text(now_c, now_f), entry_text(b_c, b_f)));
      @(negedge ctl_clk);
      freeze = 1'b0;
      release_cycle = ref_cycles;
      relock("release at point 0", taken);
      $display("  relock in %0d reference cycles after the release", taken);
      read_table(1, now_c, now_f);
      check(now_c == b_c && now_f == b_f, $sformatf("entry 1 changed by the relock at point 0: %s, was %s",
                                                    entry_text(now_c, now_f), entry_text(b_c, b_f)));
      read_table(0, now_c, now_f);
      check(now_c[14:0] == a_c[14:0] && now_c[15],
            $sformatf("entry 0 after the relock at point 0: %s, was %s", entry_text(now_c, now_f), entry_text(a_c, a_f)));
      check_locked("point 0", 1'b1);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // V1, F1: hand-offs with a 1/I line
  // ---------------------------------------------------------------------------

  task automatic handoffs();
    int taken;
    int count_up;
    int count_down;
    bit lost;
    begin_case("V1/F1", "handoffs_both_ends");
    line_ss_measured(2.0);
    lock_from_preset(64, 6.0, taken);

    count_up = 0;
    count_down = 0;
    lost = 1'b0;

    // Falling insertion pushes the codes to the upper end, rising to the lower
    for (int leg = 0; leg < 2; leg++) begin
      real base_insertion;
      base_insertion = insertion_at($realtime);
      insertion   = base_insertion;
      drift_start = $realtime;
      drift_rate  = (leg == 0 ? -0.025 : 0.025) / 1000.0;
      drift_stop  = drift_start + (leg == 0 ? 5.0e6 : 7.0e6);
      for (int k = 0; k < (leg == 0 ? 3125 : 4375); k++) begin
        int  coarse_was;
        int  rise_was;
        int  fall_was;
        bit  pol_was;
        bit  hold_was;
        real rise_jump;
        real fall_jump;
        real rise_limit;
        real fall_limit;
        coarse_was = $countones(coarse);
        rise_was   = rise;
        fall_was   = fall;
        pol_was    = pol;
        hold_was   = tile_hold;
        @(posedge ctl_clk);
        #2;
        if (loss_of_lock) lost = 1'b1;
        if ($countones(coarse) - coarse_was == 1 || coarse_was - $countones(coarse) == 1) begin
          bit up;
          up = $countones(coarse) > coarse_was;
          rise_jump  = line_delay(0, pol, $countones(coarse), rise) - line_delay(0, pol_was, coarse_was, rise_was);
          fall_jump  = line_delay(1, pol, $countones(coarse), fall) - line_delay(1, pol_was, coarse_was, fall_was);
          rise_limit = 2.0 * fine_step(0, rise);
          fall_limit = 2.0 * fine_step(1, fall);
          if (up) count_up++;
          else    count_down++;
          $display("  hand-off %0s %0d: coarse %0d to %0d, rise %0d to %0d (%0.2f ps), fall %0d to %0d (%0.2f ps)",
                   up ? "up" : "down", up ? count_up : count_down, coarse_was, $countones(coarse),
                   rise_was, rise, rise_jump, fall_was, fall, fall_jump);
          if ((up ? count_up : count_down) > 1)
            check(magnitude(rise_jump) <= rise_limit && magnitude(fall_jump) <= fall_limit,
                  $sformatf("hand-off %0s %0d at %s: rise moved %0.2f ps (limit %0.2f), fall %0.2f ps (limit %0.2f)",
                            up ? "up" : "down", up ? count_up : count_down, now_text(),
                            rise_jump, rise_limit, fall_jump, fall_limit));
        end
      end
    end
    insertion  = insertion_at($realtime);
    drift_rate = 0.0;
    check(count_up >= 2 && count_down >= 2,
          $sformatf("only %0d hand-offs up and %0d down over the drift (two at each end needed)", count_up, count_down));
    check(!lost, "loss_of_lock set during a drift of 0.025 ps/ns");
    check_locked("after the drift", 1'b1);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // V4: fallback entry at the low end, then double-edge
  // ---------------------------------------------------------------------------

  task automatic fallback_low_end();
    int taken;
    logic [15:0] entry_c, entry_f;
    bit hold_seen;
    bit range_seen;
    begin_case("V4", "fallback_low_end_then_double");
    line_ff(1'b0, 0.0);
    period = 312.5;
    duty   = 0.45;
    place(1'b1, INNER_LOW, fine_rise[30]);
    reset_controller(0, 312.5, 0.45, 1'b1);
    preset(1'b1, INNER_LOW, 22, 22);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no fallback lock at the low end (%s)", codes_text()));
    run_cycles(32);
    read_table(0, entry_c, entry_f);
    check(entry_c[15] && entry_c[14] && entry_c[4:0] == INNER_LOW,
          $sformatf("setup: fallback entry %s, expected pol 1 at coarse %0d", entry_text(entry_c, entry_f), INNER_LOW));
    premise("in the double-edge mode");
    set_mode(1'b0);
    hold_seen  = 1'b0;
    range_seen = 1'b0;
    taken      = -1;
    for (int k = 0; k < LOCK_LIMIT / 8; k++) begin
      cycles(1);
      if (tile_hold) hold_seen = 1'b1;
      if (out_of_range) range_seen = 1'b1;
      if (k > 4 && lock) begin
        taken = k;
        break;
      end
    end
    check(!range_seen, $sformatf("out_of_range set after the switch to double-edge (%s)", codes_text()));
    check(hold_seen, "entry without a fall offset was reloaded instead of searched under tile_hold");
    check(taken >= 0, $sformatf("no double-edge lock within %0d reference cycles (%s)", LOCK_LIMIT, codes_text()));
    check_locked("double-edge", 1'b1);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // F7, V5: drift and step against loss_of_lock
  // ---------------------------------------------------------------------------

  task automatic drift_case(input string name, input bit linear);
    int taken;
    bit lost;
    bit unlocked;
    begin_case("F7/V5", name);
    if (linear) line_linear(1.0, 18.4, 2.0);
    else        line_tt(2.0);
    lock_from_preset(linear ? 64 : 40, 4.0, taken);

    // 10 ps over 400 ns each way, 200 ns apart
    lost = 1'b0;
    unlocked = 1'b0;
    for (int leg = 0; leg < 2; leg++) begin
      insertion   = insertion_at($realtime);
      drift_start = $realtime;
      drift_rate  = (leg == 0 ? -10.0 : 10.0) / 400.0e3;
      drift_stop  = drift_start + 400.0e3;
      for (int k = 0; k < 3000; k++) begin
        @(posedge ctl_clk);
        #2;
        if (loss_of_lock) lost = 1'b1;
        if (!lock) unlocked = 1'b1;
      end
      insertion  = insertion_at($realtime);
      drift_rate = 0.0;
    end
    check(!lost, $sformatf("loss_of_lock set by a drift of 10 ps over 400 ns (%s)", law_name));
    check(!unlocked, $sformatf("lock dropped during a drift of 10 ps over 400 ns (%s)", law_name));

    // A 20 ps step away from the near end, then clear once relocked
    insertion = insertion - 20.0;
    taken = -1;
    for (int k = 0; k < 96 && taken < 0; k++) begin
      @(posedge ctl_clk);
      #2;
      if (loss_of_lock) taken = k;
    end
    check(taken >= 0, $sformatf("loss_of_lock not set within 96 controller cycles of a 20 ps step (%s)", law_name));
    run_cycles(1024);
    write_register(CONTROL, 16'h0004);
    cycles(1);
    check(!loss_of_lock, "loss_of_lock not cleared by CONTROL[2] after relock");
    $display("  %s: loss_of_lock %0d controller cycles after the 20 ps step", law_name, taken);
    end_case();
  endtask

  // Ramp of the insertion by amount ps at rate ps/ns, then held. The longest
  // one-way run of either code while locked is counted as the controller
  // counts it, and a hand-off restarts it.
  task automatic one_way_run(input string name, input real amount, input real rate,
                             input bit expect_loss);
    int taken;
    int run_rise;
    int run_fall;
    int last_rise;
    int last_fall;
    int longest;
    int run_at_loss;
    int lost_at;
    bit unlocked;
    begin_case("F7/V5", name);
    line_linear(1.0, 18.4, 2.0);
    lock_from_preset(64, 4.0, taken);

    // Falling insertion moves both codes up
    insertion   = insertion_at($realtime);
    drift_start = $realtime;
    drift_rate  = -rate / 1000.0;
    drift_stop  = drift_start + 1000.0 * amount / rate;
    run_rise    = 0;
    run_fall    = 0;
    last_rise   = 0;
    last_fall   = 0;
    longest     = 0;
    run_at_loss = -1;
    lost_at     = -1;
    unlocked    = 1'b0;
    for (int k = 0; k < int'(amount / rate / 1.6) + 64; k++) begin
      int  coarse_was;
      int  rise_was;
      int  fall_was;
      bit  lock_was;
      coarse_was = $countones(coarse);
      rise_was   = rise;
      fall_was   = fall;
      lock_was   = lock;
      @(posedge ctl_clk);
      #2;
      if ($countones(coarse) != coarse_was || !lock_was) begin
        run_rise  = 0;
        run_fall  = 0;
        last_rise = 0;
        last_fall = 0;
      end else begin
        if (int'(rise) != rise_was) begin
          run_rise  = (int'(rise) > rise_was ? 1 : -1) == last_rise ? run_rise + 1 : 1;
          last_rise = int'(rise) > rise_was ? 1 : -1;
        end
        if (int'(fall) != fall_was) begin
          run_fall  = (int'(fall) > fall_was ? 1 : -1) == last_fall ? run_fall + 1 : 1;
          last_fall = int'(fall) > fall_was ? 1 : -1;
        end
      end
      if (run_rise > longest) longest = run_rise;
      if (run_fall > longest) longest = run_fall;
      if (loss_of_lock && lost_at < 0) begin
        lost_at     = k;
        run_at_loss = run_rise > run_fall ? run_rise : run_fall;
      end
      if (!lock && lost_at < 0) unlocked = 1'b1;
    end
    insertion  = insertion_at($realtime);
    drift_rate = 0.0;
    $display("  ramp of %0.1f ps at %0.2f ps/ns: longest one-way run %0d, loss_of_lock %0s",
             amount, rate, longest, lost_at < 0 ? "low" : $sformatf("at run %0d", run_at_loss));

    if (expect_loss) begin
      check(amount >= 17.0, $sformatf("setup: a ramp of %0.1f steps cannot drive 17 one-way moves", amount));
      check(lost_at >= 0, $sformatf("loss_of_lock not set by a ramp of %0.1f ps at %0.2f ps/ns, longest one-way run %0d",
                                    amount, rate, longest));
      check(lost_at < 0 || run_at_loss == 16,
            $sformatf("loss_of_lock set at one-way move %0d, expected the 16th", run_at_loss));
    end else begin
      check(lost_at >= 0 || (longest >= 9 && longest <= 15),
            $sformatf("setup: longest one-way run %0d while locked, outside 9 to 15", longest));
      check(lost_at < 0, $sformatf("loss_of_lock set at one-way move %0d, under the limit of 16", run_at_loss));
      check(!unlocked, $sformatf("lock dropped during a ramp of %0.1f ps at %0.2f ps/ns", amount, rate));
      check_locked("after the ramp", 1'b1);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Supply drift after a lock from reset
  // ---------------------------------------------------------------------------
  // The path delay moves by the whole supply range, 0.665 to 0.735 V, at the
  // line bench's delay per mV of supply at the corner of the law (run CI),
  // and at the rate that tracking must follow, 10 ps over 400 ns.

  localparam real SUPPLY_RANGE_MV = 70.0;
  localparam real SS_PS_PER_MV    = 0.958;
  localparam real FF_PS_PER_MV    = 0.384;
  localparam real TRACKED_RATE    = 10.0 / 400.0e3;   // ps per ps
  localparam int  DRIFT_HOLD      = 1500;             // reference cycles after a ramp
  localparam real DRIFT_GRID      = 5.0;              // ps of insertion between sweep runs

  // Position of the present codes in coarse steps, at mid-span fine codes
  function automatic real code_position();
    return $countones(coarse) + (fine_rise[rise] - fine_rise[64]) / step_rise;
  endfunction

  // Delay by which the line can still shorten (or lengthen) from the present
  // codes, by the law, before the first of its edges meets the end of the
  // line at coarse 0 and code 0 (or coarse 17 and code 127)
  function automatic real line_room(bit longer);
    real rise_room;
    real fall_room;
    if (longer) begin
      rise_room = line_delay(0, pol, NC - 1, TOP) - line_delay(0, pol, $countones(coarse), rise);
      fall_room = line_delay(1, pol, NC - 1, TOP) - line_delay(1, pol, $countones(coarse), fall);
    end else begin
      rise_room = line_delay(0, pol, $countones(coarse), rise) - line_delay(0, pol, 0, 0);
      fall_room = line_delay(1, pol, $countones(coarse), fall) - line_delay(1, pol, 0, 0);
    end
    return rise_room < fall_room ? rise_room : fall_room;
  endfunction

  // Ramp the path delay by amount at the tracked rate, then hold it. lost is
  // set if lock dropped or a flag rose on the way, lost_at the drift in ps
  // at which that first happened.
  task automatic ramp(input real amount, output bit lost, output real lost_at);
    real start;
    real stop;
    start       = insertion_at($realtime);
    insertion   = start;
    drift_start = $realtime;
    drift_rate  = amount < 0.0 ? -TRACKED_RATE : TRACKED_RATE;
    drift_stop  = drift_start + magnitude(amount) / TRACKED_RATE;
    stop        = drift_stop + DRIFT_HOLD * period;
    lost        = 1'b0;
    lost_at     = 0.0;
    while ($realtime < stop) begin
      @(posedge ctl_clk);
      #2;
      if ((!lock || loss_of_lock || out_of_range) && !lost) begin
        lost    = 1'b1;
        lost_at = insertion_at($realtime) - start;
      end
    end
    insertion  = insertion_at($realtime);
    drift_rate = 0.0;
  endtask

  // Lock from reset at the present law and insertion, then ramps of the path
  // delay by each amount in turn. ok is set when every ramp was tracked and
  // the tile ended within the skew and duty rows with lock held, and why
  // gives the codes or the fault.
  task automatic drift_from_reset(input real length, input real ratio, input real amounts [],
                                  output real position, output real shorter, output real longer,
                                  output bit ok, output string why);
    int    taken;
    bit    lost;
    real   lost_at;
    string reason;
    string start;
    ok = 1'b0;
    reset_controller(0, length, ratio, 1'b0);
    wait_lock(LOCK_LIMIT, taken);
    position = taken < 0 ? -1000.0 : code_position();
    shorter  = line_room(1'b0);
    longer   = line_room(1'b1);
    start    = codes_text();
    if (taken < 0) begin
      why = $sformatf("no lock from reset within %0d reference cycles (%s)", LOCK_LIMIT, start);
      return;
    end
    foreach (amounts[k]) begin
      ramp(amounts[k], lost, lost_at);
      run_cycles(64);
      reason = lock_fault(1'b1);
      if (lost || reason != "") begin
        why = $sformatf("lock at %s, ramp of %0.1f ps: %s%s", start, amounts[k],
                        lost ? $sformatf("lock lost or a flag raised after %0.1f ps, ", lost_at) : "",
                        reason != "" ? reason : $sformatf("ended at %s", codes_text()));
        return;
      end
    end
    ok  = 1'b1;
    why = $sformatf("lock at %s, ended at %s", start, codes_text());
  endtask

  // At 4.35 GHz and 50 % input and at 4.2 GHz and 55 %, on the ss fit, the
  // lock from reset that lies lowest in the line over insertions on a 1 ps
  // grid, then the path delay rising as the supply falls over its range; or
  // the highest lock and the path delay falling
  task automatic supply_drift(input bit rising);
    real   lengths [2];
    real   ratios [2];
    real   amounts [];
    real   position;
    real   shorter;
    real   longer;
    real   extreme;
    real   extreme_insertion;
    bit    ok;
    string why;
    string which;
    string toward;
    begin_case("spec", rising ? "supply_drift_ss_rising" : "supply_drift_ss_falling");
    which   = rising ? "lowest" : "highest";
    toward  = rising ? "shorten" : "lengthen";
    lengths = '{1000.0 / 4.35, 1000.0 / 4.2};
    ratios  = '{0.5, 0.55};
    amounts = '{(rising ? 1.0 : -1.0) * SUPPLY_RANGE_MV * SS_PS_PER_MV};
    for (int s = 0; s < 2; s++) begin
      int taken;
      line_ss(1'b0, 0.0);
      extreme = rising ? 100.0 : -100.0;
      extreme_insertion = 0.0;
      for (int ps = 0; ps < int'(lengths[s]); ps++) begin
        insertion = ps;
        reset_controller(0, lengths[s], ratios[s], 1'b0);
        wait_lock(LOCK_LIMIT, taken);
        if (taken >= 0 && (rising ? code_position() < extreme : code_position() > extreme)) begin
          extreme = code_position();
          extreme_insertion = insertion;
        end
      end
      check(extreme > -100.0 && extreme < 100.0,
            $sformatf("setup: no lock from reset at %0.2f GHz", 1000.0 / lengths[s]));
      insertion = extreme_insertion;
      drift_from_reset(lengths[s], ratios[s], amounts, position, shorter, longer, ok, why);
      check(ok, $sformatf("ss fit, %0.2f GHz, %0.0f %%, insertion %0.0f ps: %s",
                          1000.0 / lengths[s], 100.0 * ratios[s], extreme_insertion, why));
      $display("  ss fit, %0.2f GHz, %0.0f %%, insertion %0.0f ps, %s lock at coarse %0.1f with %0.1f ps of line to %s, ramp of %0.1f ps: %s",
               1000.0 / lengths[s], 100.0 * ratios[s], extreme_insertion, which, extreme,
               rising ? shorter : longer, toward, amounts[0], why);
    end
    end_case();
  endtask

  // Every insertion on a grid over one period at 3.2, 4.0 and 5.0 GHz and
  // 45, 50 and 55 % input, lock from reset, then the path delay moved up by
  // the supply range and down by twice that
  task automatic supply_drift_sweep(input bit slow);
    real   lengths [3];
    real   ratios [3];
    real   amounts [];
    real   amount;
    real   position;
    real   shorter;
    real   longer;
    real   least_shorter;
    real   least_longer;
    real   lowest;
    real   highest;
    int    runs;
    int    passed;
    bit    ok;
    string why;
    string first_fault;
    begin_case("spec", slow ? "supply_drift_sweep_ss" : "supply_drift_sweep_ff");
    lengths = '{312.5, 250.0, 200.0};
    ratios  = '{0.45, 0.5, 0.55};
    amount  = SUPPLY_RANGE_MV * (slow ? SS_PS_PER_MV : FF_PS_PER_MV);
    amounts = '{amount, -2.0 * amount};
    lowest  = 100.0;
    highest = -100.0;
    least_shorter = 1.0e9;
    least_longer  = 1.0e9;
    runs    = 0;
    passed  = 0;
    first_fault = "";
    for (int f = 0; f < 3; f++)
      for (int d = 0; d < 3; d++)
        for (real ps = 0.0; ps < lengths[f]; ps += DRIFT_GRID) begin
          if (slow) line_ss(1'b0, 0.0);
          else      line_ff(1'b0, 0.0);
          insertion = ps;
          drift_from_reset(lengths[f], ratios[d], amounts, position, shorter, longer, ok, why);
          runs++;
          if (position > -1000.0) begin
            if (position < lowest) lowest = position;
            if (position > highest) highest = position;
            if (shorter < least_shorter) least_shorter = shorter;
            if (longer < least_longer) least_longer = longer;
          end
          if (ok)
            passed++;
          else if (first_fault == "")
            first_fault = $sformatf("%0.1f GHz, %0.0f %%, insertion %0.1f ps: %s",
                                    1000.0 / lengths[f], 100.0 * ratios[d], ps, why);
        end
    check(passed == runs, $sformatf("%0d of %0d runs failed, first at %s", runs - passed, runs, first_fault));
    $display("  %s, ramps of +%0.1f and -%0.1f ps: %0d runs, %0d tracked, locks from coarse %0.1f to %0.1f at mid-span fine codes, at least %0.1f ps of line to shorten and %0.1f ps to lengthen at lock",
             law_name, amount, 2.0 * amount, runs, passed, lowest, highest, least_shorter, least_longer);
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Mode change during a reload
  // ---------------------------------------------------------------------------

  task automatic mode_in_reload();
    bit ready;
    int taken;
    logic [15:0] b_c, b_f, now_c, now_f;
    begin_case("DR6", "mode_change_during_reload");
    line_tt(2.0);
    two_points(200.0, 3, -1, 312.5, 13, -1, 0.5, ready);
    if (ready) begin
      read_table(1, b_c, b_f);
      dvfs(0, 200.0, 1'b1, 8);
      cycles(5);
      set_mode(1'b1);
      cycles(2);
      check(!lock, $sformatf("lock set two cycles after a mode change during the reload (%s)", now_text()));
      wait_lock(LOCK_LIMIT, taken);
      check(taken >= 0, $sformatf("no fallback lock after a mode change during the reload (%s)", codes_text()));
      check_locked("fallback", 1'b0);
      check(fall == rise, $sformatf("fall %0d does not follow rise %0d in the fallback mode", fall, rise));
      read_table(1, now_c, now_f);
      check(now_c == b_c && now_f == b_f, $sformatf("entry 1 changed: %s, was %s", entry_text(now_c, now_f),
                                                    entry_text(b_c, b_f)));
      set_mode(1'b0);
      wait_lock(LOCK_LIMIT, taken);
      check(taken >= 0, $sformatf("no double-edge lock after returning from the fallback mode (%s)", codes_text()));
      check_locked("double-edge", 1'b1);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // 2.5 GHz with the fast-corner line
  // ---------------------------------------------------------------------------

  // Distance from the span of the mid-span probes to the nearest crossing of
  // either tile edge with the reference rising edge, over both selects. The
  // search sees a transition at every such crossing; negative when one lies
  // inside.
  function automatic real crossing_margin(real length, real ratio);
    real margin;
    real phase;
    real low;
    real high;
    real error;
    margin = 1.0e9;
    for (int select = 0; select < 2; select++)
      for (int falling = 0; falling < 2; falling++) begin
        if (falling) phase = select ? 0.0 : -ratio * length;
        else         phase = target(0, select[0], length, ratio);
        low   = line_delay(falling[0], select[0], INNER_LOW, 64) + insertion - phase;
        high  = line_delay(falling[0], select[0], INNER_HIGH, 64) + insertion - phase;
        error = low - length * $floor(low / length);
        if (high - low + error >= length) return -1.0;
        if (error < margin) margin = error;
        if (length - (high - low + error) < margin) margin = length - (high - low + error);
      end
    return margin;
  endfunction

  // Run from reset for up to twice the lock limit and stop at out_of_range;
  // a 2.5 GHz run that never raises it clears out_of_range_raised
  task automatic wait_out_of_range(output bit raised, output int taken);
    raised = 1'b0;
    taken = -1;
    for (int k = 0; k < 2 * LOCK_LIMIT / 8 && !raised; k++) begin
      cycles(1);
      if (out_of_range) begin
        raised = 1'b1;
        taken = ref_cycles - case_start;
      end
    end
    if (!raised) out_of_range_raised = 0;
  endtask

  task automatic slow_reference();
    real best;
    real best_insertion;
    real best_duty;
    real margin;
    real duties [3];
    int  taken;
    bit  raised;
    begin_case("spec", "out_of_range_2g5");
    line_ff(1'b0, 0.0);
    period = 400.0;

    // Insertion and input duty farthest from every crossing
    duties = '{0.5, 0.45, 0.55};
    best = -1.0;
    best_insertion = 0.0;
    best_duty = 0.5;
    for (int d = 0; d < 3; d++)
      for (int tenth = 0; tenth < 4000; tenth++) begin
        insertion = tenth * 0.1;
        margin = crossing_margin(period, duties[d]);
        if (margin > best) begin
          best = margin;
          best_insertion = insertion;
          best_duty = duties[d];
        end
      end
    insertion = best_insertion;
    duty = best_duty;
    check(best > 0.0, "setup: every insertion and duty leaves a transition in the inner span");
    $display("  %0.0f %% duty, insertion %0.1f ps leaves %0.1f ps to the nearest edge crossing outside the inner span (%0.1f ps)",
             100.0 * duty, insertion, best, (INNER_HIGH - INNER_LOW) * step_rise);

    reset_controller(0, 400.0, duty, 1'b0);
    wait_out_of_range(raised, taken);
    check(raised, $sformatf("out_of_range not raised within %0d reference cycles (%s)", 2 * LOCK_LIMIT, codes_text()));
    check(!lock, "lock set with no lock point in the inner span");
    $display("  out_of_range %0s after %0d reference cycles", raised ? "raised" : "not raised", taken);
    end_case();
  endtask

  // The ff law on the path as built: the insertion that puts the rise edge of
  // the ff transistor loop's lock codes at 5.0 GHz (pol 0, coarse 2, rise 52;
  // datasheet, section 3.4) on the reference edge, and that insertion moved
  // by -10 to +10 ps
  localparam int OWN_COARSE = 2;
  localparam int OWN_RISE   = 52;

  task automatic slow_reference_own(input real ratio, input string name);
    int taken;
    bit raised;
    real own;
    real shifts [5];
    begin_case("spec", name);
    line_ff(1'b0, 0.0);
    own    = 200.0 - line_delay(1'b0, 1'b0, OWN_COARSE, OWN_RISE);
    period = 400.0;
    duty   = ratio;
    shifts = '{0.0, -10.0, -5.0, 5.0, 10.0};
    foreach (shifts[s]) begin
      insertion = own + shifts[s];
      reset_controller(0, 400.0, ratio, 1'b0);
      wait_out_of_range(raised, taken);
      check(raised, $sformatf("out_of_range not raised within %0d reference cycles at insertion %0.2f ps (%s, lock %0d)",
                              2 * LOCK_LIMIT, insertion, codes_text(), lock));
      if (raised)
        $display("  2.5 GHz, %0.0f %% input, insertion %0.2f ps (own plus %0.0f ps): out_of_range raised after %0d reference cycles",
                 100.0 * ratio, insertion, shifts[s], taken);
      else
        $display("  2.5 GHz, %0.0f %% input, insertion %0.2f ps (own plus %0.0f ps): out_of_range not raised in %0d reference cycles",
                 100.0 * ratio, insertion, shifts[s], 2 * LOCK_LIMIT);
    end
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // F16: writes around the reset release
  // ---------------------------------------------------------------------------

  // A write at the edge that releases the registers is refused and flagged;
  // the next one lands and clears the flag.
  task automatic write_before_release();
    logic [15:0] status;
    logic [15:0] control;
    begin_case("F16", "write_before_release");
    line_tt(2.0);
    rst_n      = 1'b0;
    freeze     = 1'b0;
    dvfs_point = 2'd0;
    period     = 200.0;
    duty       = 0.45;
    drift_rate = 0.0;
    cycles(3);
    @(negedge ctl_clk);
    rst_n = 1'b1;
    case_start = ref_cycles;
    read_register(STATUS, status);
    check(!status[11], "STATUS shows the registers ready while the synchronizer holds them");

    // Presented at the first two edges after rst_n rises, the second of which releases
    reg_write = 1'b1;
    reg_addr  = CONTROL;
    reg_wdata = 16'h0001;
    cycles(2);
    reg_write = 1'b0;
    reg_wdata = '0;
    read_register(CONTROL, control);
    read_register(STATUS, status);
    check(control[0] == 1'b0 && fall_enable,
          $sformatf("mode %0d after a write at the releasing edge, expected the write refused", control[0]));
    check(status[11] && status[12],
          $sformatf("STATUS ready %0d write_refused %0d after a refused write, expected 1 and 1",
                    status[11], status[12]));

    write_register(CONTROL, 16'h0009);
    read_register(CONTROL, control);
    read_register(STATUS, status);
    check(control[0] == 1'b1 && !fall_enable && !status[12],
          $sformatf("mode %0d fall_enable %0d write_refused %0d after a write with the flag cleared, expected 1, 0, 0",
                    control[0], fall_enable, status[12]));
    write_register(CONTROL, 16'h0000);
    read_register(CONTROL, control);
    check(control[0] == 1'b0 && fall_enable, "mode not back to double-edge after a second write");
    $display("  write at the releasing edge refused and flagged, later writes land");
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // F20: preset after a DVFS step
  // ---------------------------------------------------------------------------

  // Lock at point 0, step to 4.0 GHz at point 1 under freeze, and preset the
  // new point's codes right after the release, as the tile's DVFS controller
  // may. The preset must stand: no search, no reload, lock at the preset.
  task automatic preset_after_step();
    logic [15:0] status;
    bit ok;
    bit searched;
    bit found;
    int taken;
    int new_coarse;
    bit new_pol;
    int rise_at;
    int fall_at;
    int coarse_code;
    begin_case("F20", "preset_after_dvfs_step");
    line_tt(2.0);
    period = 200.0;
    duty   = 0.45;
    place(1'b0, 8, fine_rise[64]);
    reset_controller(0, 200.0, 0.45, 1'b0);
    preset_early(1'b0, 8, 8.0, ok);
    check(ok, "setup: no preset codes 8 ps early at point 0");
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("setup: no lock at point 0 (%s)", codes_text()));

    found = 1'b0;
    for (int c = INNER_LOW + 1; c < INNER_HIGH && !found; c++)
      for (int select = 0; select < 2 && !found; select++)
        if (lock_setting(select[0], c, 250.0, 0.45, 40, TOP - 24, rise_at, fall_at)) begin
          found      = 1'b1;
          new_pol    = select[0];
          new_coarse = c;
        end
    check(found, "setup: no lock point at 4.0 GHz inside the inner span");

    dvfs(1, 250.0, 1'b0, 16);
    preset_early(new_pol, new_coarse, 8.0, ok);
    check(ok, "setup: no preset codes 8 ps early at point 1");

    // Watch the sequencer for a search or reload over the next cycles
    searched = 1'b0;
    for (int k = 0; k < 8; k++) begin
      cycles(1);
      read_register(STATUS, status);
      if (status[8:5] != STATE_TRACK || tile_hold) searched = 1'b1;
    end
    coarse_code = $countones(coarse);
    check(!searched && status[10:9] == 2'd1,
          $sformatf("after the preset the sequencer left tracking or tile_hold rose (%0d), point %0d, expected tracking at point 1 (%s)",
                    searched, status[10:9], codes_text()));
    check(pol == new_pol && (coarse_code - new_coarse <= 1 && new_coarse - coarse_code <= 1),
          $sformatf("codes %s after the preset of pol %0d coarse %0d", codes_text(), new_pol, new_coarse));
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock after the preset at point 1 (%s)", codes_text()));
    if (taken >= 0) check_locked("after the preset at point 1", 1'b1);
    $display("  preset of pol %0d coarse %0d after the step held, lock after %0d reference cycles, %s",
             new_pol, new_coarse, taken, codes_text());
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    void'($value$plusargs("trace=%s", trace_name));
    // rst_n starts high, so the synchronizer rises before the first reset and
    // its fall resets the gated registers too
    cycles(3);
    lock_from_reset(1'b0);
    lock_from_reset(1'b1);
    line_end(1'b0);
    line_end(1'b1);
    next_transition(1'b0);
    next_transition(1'b1);
    step_count("count_low_ratio", 0.5, 31.25);
    step_count("count_high_ratio", 0.44, 12.9);
    late_window(8.0, 1'b1);
    late_window(8.0, 1'b0);
    late_window(-8.0, 1'b1);
    late_window(-8.0, 1'b0);
    late_window_short_span();
    flip_reload();
    point_changes();
    restart_locked();
    settling("settle_0p23ps_1_over_i", 0);
    settling("settle_0p5ps", 1);
    settling("settle_1p0ps", 2);
    settling("settle_1p15ps_1_over_i", 3);
    lock_toggle("toggle_smallest_step", 1'b0);
    lock_toggle("toggle_largest_step", 1'b1);
    first_reversal();
    fallback_first();
    freeze_order(1'b1);
    freeze_order(1'b0);
    handoffs();
    fallback_low_end();
    drift_case("drift_and_step_1_over_i", 1'b0);
    drift_case("drift_and_step_1ps", 1'b1);
    one_way_run("one_way_run_under_limit", 11.0, 0.4, 1'b0);
    one_way_run("one_way_run_over_limit", 24.0, 0.4, 1'b1);
    supply_drift(1'b1);
    supply_drift(1'b0);
    supply_drift_sweep(1'b1);
    supply_drift_sweep(1'b0);
    mode_in_reload();
    restart_searching();
    write_before_release();
    preset_after_step();
    slow_reference();
    slow_reference_own(0.45, "out_of_range_2g5_own_45");
    slow_reference_own(0.50, "out_of_range_2g5_own_50");
    slow_reference_own(0.55, "out_of_range_2g5_own_55");

    $display("logic bench: %0d cases, %0d failed, out_of_range_raised %0d, %0d reference cycles",
             cases, failures, out_of_range_raised, ref_cycles);
    $finish;
  end

endmodule
