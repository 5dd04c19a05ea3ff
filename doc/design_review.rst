.. -----------------------------------------------------------------------------
.. design_review.rst   review findings of the lubin-edge plan
.. -----------------------------------------------------------------------------

=========================
lubin-edge design review
=========================

1 Findings of the plan review
=============================

The plan was read against the specification by reviewers who had no part in it.
They worked concrete cases by hand at the worst corner and simulated nothing.
Every fix below is part of the plan, and no limit was eased. The last column
names the row, test or run that covers each finding, or the part of the project
that will add it while that part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 5.0 GHz, 20 ps early, 1.0 ps steps: four-step moves against two
       stale votes ring between about -7.6 and +5.4 ps, and skew settles
       only near cycle 310 against 224.
     - high
     - One-cycle decision-to-code latency. Four steps a cycle until a code's
       first reversal, one a cycle until its second, then one every second
       cycle, never faster again until lock is lost.
     - Rows lock_tt, lock and model_agreement (loop bench, every corner).
       Logic-bench cases settle_0p23ps_1_over_i, settle_0p5ps, settle_1p0ps
       and settle_1p15ps_1_over_i (row logic_bench).
   * - DR2
     - ff, 3.2 GHz, 55 % input, inverting polarity: the fall code has to sit
       31.25 ps plus distortion above the rise code, pins at its top, and
       out_of_range rises in normal use.
     - high
     - Each fine span covers a coarse step, 31.25 ps, the largest distortion
       and two steps, and two coarse steps plus two steps (7-bit codes).
       Hand-off when either code reaches an end, both codes shift.
     - Rows duty_capture_low and duty_capture_high (line bench, every
       corner, both polarities at 3.2 and 5.0 GHz with the rise code at
       both ends of its window, met) and duty_55 (model bench, both
       polarities forced in turn). The planted fault
       circuit_line_pmos_base (a 15-fin PMOS base in every fine stage)
       shrinks the fine span and fails duty_capture_high.
   * - DR3
     - ff, 12 ps coarse step, 12.5 ps rise span: two adjacent lock points
       are both reachable for about 4 % of insertion delays, so the counted
       step is wrong.
     - high
     - Fine span of at least two coarse steps plus two fine steps.
     - Logic-bench cases count_low_ratio and count_high_ratio, five
       insertion delays over one coarse step each (row logic_bench).
   * - DR4
     - ff, 3.2 GHz, 45 % input, 172 ps inner span: one polarity's late window
       exceeds the span, every probe reads late and out_of_range rises.
     - high
     - Inner span at ff of at least 184 ps and under 200 ps. The search
       repeats in the other polarity before out_of_range.
     - Rows lock_range_3g2 and lock_range_5g0 (line bench, every corner,
       met; the inner span at ff is 193.5 ps); logic-bench cases
       late_window_* with distortion of both signs and
       late_window_over_all_probes (row logic_bench).
   * - DR5
     - ss, 45 % input, reload from an inverting 3.2 GHz entry to a 5.0 GHz
       entry of the other polarity: the select flips before the fall offset
       is removed, and the next coarse move leaves a runt.
     - high
     - A reload that changes pol walks fall to rise, flips pol, walks the
       coarse code, then walks fall to its stored value.
     - Row glitch_free (line bench, every corner), whose glitch runs walk
       this reload in the controller's order: no runt at tt, ss or ff in the
       whole .ci/run of commit 849aeda, nor at the four crossings (make
       crossings, runs of 2026-12-23 14:50). Logic-bench case
       reload_flips_pol with a runt watch (row logic_bench, and the planted
       fault logic_early_pol_flip). Runt count of the model's DVFS sequence
       (model bench).
   * - DR6
     - A point or mode change keeps lock set, so codes in transit overwrite
       the new entry, relock takes over 600 cycles and loss_of_lock latches.
     - high
     - A point or mode change clears lock and suspends stores and
       loss-of-lock counting. An empty entry runs the search under
       tile_hold. Entries are written only when lock rises.
     - Logic-bench cases first_visit, return_visit, mode_change_while_locked,
       fallback_round_trip and mode_change_during_reload (row logic_bench),
       and the relock row (model bench).
   * - DR7
     - ff, locked at 5.0 GHz: a restart replays the search and the first
       probe cuts a tile phase to under 6 ps.
     - high
     - tile_hold is asserted from reset or restart until the first lock
       after a search, and only the search makes multi-unit jumps.
     - Every logic-bench case checks that a coarse move of more than one
       unit happens only under tile_hold, and restart_while_locked and
       restart_during_search restart a running loop (row logic_bench).
   * - DR8
     - ss, 5.0 GHz, 1.5 ps steps: half a step on each edge, both detectors
       and a toggle beating against the window give 3.5 to 4 ps of duty
       error against 3 ps.
     - medium
     - Step at most 1.0 ps, locked moves every second cycle, 0.5 ps
       systematic per detector, and both detectors' 3-sigma offsets added
       in the datasheet.
     - Rows duty_45 and skew (loop bench, every corner); the mismatch bench
       prints both detectors' offsets (fall_offset, and rise_offset as a
       stretch row).
   * - DR9
     - A clock gate in the fall detector's clock path alone adds 6 to 9 ps
       and 0.74 ps sigma, a +3 point duty error.
     - high
     - Both sampling clocks come from one matched true/complement pair with
       equal stages; the fall detector is disabled at its tail.
     - Rows duty_45 and skew (loop bench); fall_offset (mismatch bench,
       every corner, with both sampling clocks and the tile sense pair
       under mismatch), met at every corner since the parallel instances of
       F14. The planted fault circuit_detector_pull_up_instance leaves out
       one of the four parallel pull-ups of the tile pass branch and fails
       fall_offset at ss (4.34 against 3 ps on a patched copy). It replaced
       circuit_detector_sense_fins, which failed lock_time_5g0 at every
       corner before the parallel instances (whole .ci/run of commit
       b13d364) and leaves fall_offset met after them.
   * - DR10
     - ff, 5.0 to 3.2 GHz with stored coarse codes 1 and 18: walk and four
       reversals set lock at exactly 256 cycles.
     - medium
     - After a reload from a valid entry, lock on the first reversal of each
       code.
     - Row relock at every corner (model bench) and the logic-bench case
       relock_longest_walk (row logic_bench).
   * - DR11
     - The loop bench rebuilt full tables and ran a 25-minute deck in one
       job, and tt came to about 190 minutes of CI.
     - medium
     - Sparse tables for the loop and model benches, one job per bench and
       corner, the loop bench under 25 minutes.
     - The time of each bench at every corner and the instance count of
       the transistor loop deck, recorded in the README from the log of a
       whole CI run. The whole .ci/run of commit 9095eea took 61.8 minutes
       on eight cores with the flow and power benches and the layout fault
       (row P3).
   * - DR12
     - The tile buffer with 40 fF takes 230 to 390 uW, and the controller is
       about 700 cells.
     - low
     - Power budget 1.08 mW, controller budget 800 cells.
     - Row power at tt: the power bench (signoff sim run of 2026-12-24,
       schematic, the controller on the kit's cells) gave 0.999 mW, with
       167.1 uW in the tile buffer and its load and 0.467 mW in the
       controller and its clock tree against the 0.25 mW of the budget;
       the controller's overrun stands on the pending list. make synth
       gives 2,640 cells with the clock gates, over the 800 of the budget;
       the count stands on the pending list.

2 Cases from the second review
==============================

A second reading of the plan raised five more cases. Each held for the plan as
written. The table below gives each case in short, what the project does about
it, and where it stands. A rule for a part not built yet is written here and
the case is on the pending list until that part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Rule or fix
     - State
   * - R1
     - ff, 3.2 GHz, 45 % input: the search finds an inverted-polarity lock
       point just above coarse code 1, the fall code must then sit below its
       end, and out_of_range is raised although a lock point of the other
       polarity lies further up the line. The high end fails likewise at
       55 %.
     - When a fine code is at its end and no coarse move is left, the search
       goes on to the next transition, which has the other polarity.
       out_of_range is raised only when that fails too. The logic bench
       tests lock points at both line ends.
     - Built in lubin_search and lubin_ctrl. Logic-bench cases
       lock_point_low_end and lock_point_high_end lock at both line ends.
       The search scans the inner span, places both fine codes at each
       transition and goes on to the next transition when no coarse code
       holds them (design note on the search repeated after a pinned code).
       Case next_transition_after_pin locks at all 626 insertions on the ff
       fit at 3.2 GHz with 8 ps of distortion, and next_transition_ss at all
       626 on the ss fit (row logic_bench).
   * - R2
     - A first lock in the fallback mode writes a valid entry whose fall
       field keeps its reset value, and a later double-edge reload walks the
       fall code to it and leaves a runt on the tile clock.
     - The fall code is stored as an offset from the rise code, with its own
       valid bit that is cleared when the stored pol changes. Without a valid
       offset, fall starts at the rise code.
     - Built in lubin_table. Logic-bench cases fallback_then_double_edge
       and fallback_low_end_then_double (row logic_bench).
   * - R3
     - A coarse control that changes while its unit input is high makes the
       return NAND pulse low for about two NAND delays, a runt on the live
       clock. Codes reach the line at a phase that varies with corner and
       frequency.
     - Each coarse_unit retimes its control in a latch that is transparent
       only while the unit input is low, so a unit changes only at its safe
       level. The coarse line testbench sweeps the change instant over a
       full reference period at an odd and an even unit, by one and by four
       codes.
     - Fixed in coarse_unit. The coarse line testbench gives no runt on any
       one-unit change at tt, ss and ff (2 to 4 runts without the latches).
       A four-unit drop still shortens one phase by the whole delay change,
       so multi-unit moves stay under tile_hold, and tracking moves the
       coarse code one unit at a time. The glitch_free row itself waits for
       the line bench.
   * - R4
     - The order of a dvfs_point change and the frequency change is not
       defined, and either order lets a relock overwrite the wrong table
       entry.
     - A freeze input, asserted before the frequency changes and released
       once the new reference and dvfs_point are stable, suspends tracking,
       lock and stores, and reloads on release. The logic bench tests both
       orders.
     - Built, with a two-flop synchronizer on freeze and dvfs_point.
       Logic-bench cases point_before_frequency and frequency_before_point
       (row logic_bench). The model's DVFS sequence uses freeze.
   * - R5
     - With the lock point between fine codes 63 and 64, all seven bits
       switch at each toggle. A top bit 20 ps late briefly reads 0 or 127
       and moves an edge by about 6 ps against a 4 ps dither limit. The loop
       run's bridges switch all bits together and cannot show it.
     - Retime the fine bits in matched flops beside the line, clocked while
       the edge that they control is outside it, and apply the remaining
       bit skew in the loop bench with a lock point at 63/64.
     - The spikes came from the DAC itself (F3), not from bit skew. The
       thermometer fine line has no carry: a move switches only the legs
       between the old and the new code, so a late line leaves a code
       between the two. The fine line records move 63 to 64, 60 to 64 and
       64 to 96 and back at ten instants (worst edge 0.37 nominal steps
       outside its settled places at tt, 0.90 at ss, schematic).

3 Review of the first loop
==========================

The first closed loop was read as a design review, netlists, controller and
the waveforms of one whole sign-off run. The table below gives each finding
in short, what the project did, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - F1
     - One coarse step is 53/70/47 fine codes near code 0 and 20/29/17 near
       code 127 (tt/ss/ff), so a hand-off by one counted step jumps the
       phase by up to 15 ps. At ff the preset put fall at 0 and the first
       cycle handed off, which made the 226-cycle miss.
     - Four counts (each code at each end), seeded by the search and
       corrected after each hand-off. Presets keep a coarse step from both
       ends where the span allows it, and an early start keeps at least
       eight codes from the low end.
     - Logic-bench case handoffs_both_ends with the measured 1/I law (row
       logic_bench); rows lock and model_agreement at every corner.
   * - F2
     - Delay goes as 1/(a - code), so the step varies fourfold along the
       code (0.28 to 1.09 ps at tt, 0.28 to 1.15 ps at ss).
     - A varactor fine line was built and measured (steps 0.33 to 0.72 ps,
       at most 2.08 to 1), but each code loaded the other edge by 42 to
       58 % of its own span and it was not kept.
     - Met by the thermometer fine line with graded legs. The fine line
       records (run of 2026-12-23 09:34, schematic) give steps of 0.45 to
       0.71 ps at tt, 0.62 to 1.09 ps at ss and 0.34 to 0.60 ps at ff, at
       most 1.77 times the smallest. The controller's four counts still
       carry the hand-off.
   * - F3
     - Idle DAC legs dump charge into the bias nodes at large carries:
       -4.0, -10.9 and -6.2 ps of skew at ss across 63/64.
     - Each DAC leg is steered into a dummy diode while its bit is high,
       so its drain no longer rises to vdd. The DAC runs at three times the
       stack current and the dummy diode has a third of the bias diode's
       fins, so the idle drains sit near the bias voltage at mid code. The
       steered DAC with a matched dummy still gave +2.9 ps at the 79/80
       carry at ss in the loop.
     - Rows lock and dither at every corner (loop bench). The fine line
       records step each code across 31/32, 63/64 and 95/96 at ten
       instants: the worst edge error from the second cycle on is 1.69 to
       2.40 ps at tt and ss and 1.01 to 1.25 ps at ff, over one step, so
       the current-starved line missed its target. The thermometer fine
       line has no bias node, and its records give 0.37 (tt) and 0.90 (ss)
       nominal steps at worst after a change.
   * - F4
     - DAC legs in weak inversion, so 15 mV of threshold mismatch can make
       the 63/64 step negative.
     - The varactor line's DC mismatch run gave every step positive (0.66
       to 1.40 LSB over 20 seeds), but that line was not kept.
     - The current-starved line's DAC gave negative steps (worst -63 ps at
       63/64 at tt). The thermometer fine line's legs are driven rail to
       rail, and over 20 seeds of 15 mV on every device its steps stay
       between +0.71 and +1.48 nominal steps at tt (fine line records, run
       of 2026-12-23 09:34, schematic).
   * - F5
     - The detectors' offset follows the tile edge rate, and block
       testbenches and the loop deck loaded the tile differently.
     - Every bench loads the tile with 40 fF times cap_scale. Identical
       armed first stages held every threshold within 1.2 ps over 0.5 to
       1.5 times the tile load, but delayed the fall decision at ss, so the
       loop missed model_agreement there and the first design was kept.
     - Detector threshold records (make detector-records, every corner,
       three tile loads) and row fall_offset (mismatch bench). Open as
       detector_offset: the kept design's thresholds follow the tile load
       by up to 3.6 ps at ss.
   * - F6
     - Model agreement was counted from cycle 0, which hid misses of 22.9
       and 24.9 % at ss and ff.
     - The loop bench counts settling in both runs from the cycle at which
       the preset step lands (known-answer test in tests/test_measure.py).
       The model gained a cross term and a law from the measured codes.
     - Row model_agreement at every corner. The model's detectors now flip
       at the thresholds of the transistor detectors, measured at the
       corner by a sliding-edge run, and the loop bench's table has nine
       fine codes. The attempts on this row are recorded under runs/.
   * - F7
     - 7 mV of supply moves the edge 8.6 ps at tt, about 20 one-way moves,
       while loss_of_lock tripped after 8.
     - loss_of_lock counts one-way moves since the last reversal, restarts
       at a hand-off and trips at 16.
     - Logic-bench cases drift_and_step_1_over_i, drift_and_step_1ps,
       one_way_run_under_limit and one_way_run_over_limit (row
       logic_bench).

4 Review of the revised plan
============================

The revised plan was read once more for faults between its parts. The table
below gives each case and where it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - V1
     - ss, steps from 0.33 to 0.66 ps and one count of 40: hand-offs land
       4.3 to 4.8 ps off and loss_of_lock latches.
     - Four counts, corrected after each hand-off at that end, and
       loss_of_lock restarts at a hand-off.
     - Logic-bench case handoffs_both_ends, three hand-offs up and five
       down on the ss 1/I law, each within two steps (row logic_bench).
   * - V2
     - At a hand-off the coarse unit takes its control at its low phase but
       the fine codes change at once, so one tile cycle can be 20 ps short.
     - Codes retimed at the line. The varactor line latched its codes at
       its input, which still left edges in the coarse return path exposed,
       and it was not kept.
     - The line bench hands off up and down at low, middle and high coarse
       codes with the coarse and fine pins moved together, as the
       controller's output registers drive them (finding F10). The
       project's own row handoff_error (two fine steps) stays open until
       the change travels behind the boundary edge, which the plan puts
       after every row of the specification. With every wire load doubled
       at ss the hand-off down from coarse 3 loses a whole tile pulse
       (make wire-loads, runs of 2026-12-23 14:50), which the same change
       behind the boundary edge must also prevent.
   * - V3
     - The old reload order took 31 controller cycles in the worst case.
     - The coarse walk starts in the reload's first cycle with the fine
       walks beside it, 25 cycles at most.
     - Logic-bench case relock_longest_walk (row logic_bench) and the
       relock row (model bench).
   * - V4
     - A fallback entry reloaded in the double-edge mode with a fall code
       that cannot reach its place raises out_of_range inside the range.
     - An entry without a valid fall offset counts as empty in the
       double-edge mode and is searched.
     - Logic-bench case fallback_low_end_then_double (row logic_bench).
   * - V5
     - A 1 % supply ramp is 19 one-way moves at 0.45 ps, and the old rule
       latched loss_of_lock after 3.6 ps of drift.
     - Count since the last reversal, restart at a hand-off, trip at 16.
     - Logic-bench drift and step cases, and cases
       one_way_run_under_limit (a run of 12 one-way moves with no
       loss_of_lock) and one_way_run_over_limit (loss_of_lock at the 16th
       move). A copy of the controller that trips at eight moves fails both
       (row logic_bench).

5 Review of the calibrating loop
================================

The landed calibrating loop was read as a designer would read it, with an own
DC mismatch run of the old fine DAC. The digitally starved fine line of the
plan answers F8 and F9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - F8
     - tt, 15 mV per device, 20 seeds: the old DAC's 63/64 step was
       negative in 12 seeds (worst -43 LSB) and its span 0.55 to 1.75 of
       nominal.
     - A digitally starved line of unary legs driven rail to rail, one
       thermometer line a leg, so a leg's offset moves only its own step.
     - Fine line records (make fine-line-records, 20 fixed seeds of 15 mV
       on every fine-line device at tt, every code of each code), and the
       transistor loop at tt with the worst seed (make worst-seed-loop,
       doc/records/worst_seed_loop.md, run of 2026-12-23 10:06, schematic:
       seed 16 settles in 116 cycles with 0.04 ps skew, 0.74 ps dither and
       0.04 points of duty error).
   * - F9
     - The fine line was current-starved from two analog bias nodes: 194 uA
       at tt with no clock, 1.05 to 1.57 ps per mV, and a tile clock that
       collapsed at ss at rise codes 123 to 127.
     - fine_stage is a digitally starved inverter (always-on base and
       unit legs on each side, no analog node, no static current) and
       fine_line chains 16 of them.
     - Fine line records at tt, ss and ff (steps, span, insertion delay,
       static current, switching power, supply sensitivity, full swing at
       the duty-capture code pairs at ss), the line bench's
       delay_per_mv_ps, and the power bench once it is built.
   * - F10
     - handoff_error was measured with the fine pins moved at an instant
       that the controller never produces.
     - The line bench moves the coarse and fine pins together at the
       controller's edge, as its output registers and cells drive them.
     - Row handoff_error (line bench, every corner), open until the change
       travels behind the boundary edge.
   * - F11
     - model_agreement counted the duty as well as the skew, and missed at
       tt on an extra four-step move of the fall code.
     - The row counts rising-skew settling from the step in both runs,
       and the bench prints the figure that also waits for the duty beside
       it (duty_settle_agreement_pct).
     - Known-answer tests on a recorded skew and duty sequence
       (tests/cases/loop_cycles_tt.csv in tests/test_measure.py), and row
       model_agreement at every corner: 8.9 % at tt, 32.4 % at ss (missed,
       pending) and 20.0 % at ff in the whole .ci/run of commit 849aeda.
   * - F12
     - The plan estimated the controller at 800 cells and make synth gives
       over 2,000.
     - The controller is held to its power budget, and its cell count and
       area are reported.
     - make synth (2,640 cells with the clock gates, 3,047 before them),
       the flow bench (5,216 placed cells with taps, ties and buffers, 616
       um2) and the power bench once it is built.

6 Review of the digitally starved fine line
===========================================

A reading of the revised fine-line plan for faults between its parts found
four cases, all fixed in the plan that the line now follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - L1
     - With a segment leg on one stage and binary legs on others, an edge
       between them at a 63/64 change sees code 48 or 79.
     - Unary legs, one thermometer line a leg, spread round-robin over the
       stage sides of their edge.
     - Fine line records: 63/64, a four-step move and a hand-off-sized
       move and back, at ten instants of a period at tt and ss, each edge
       within one nominal step of its settled old and new places.
   * - L2
     - A retiming register at the line either adds a cycle of latency or
       samples while the bits arrive.
     - No register at the line. The controller sends the thermometer
       codes from output registers loaded from the next code state.
     - Logic-bench check on every cycle of every case that the lines
       carry the codes that leave at the same edge, the cases
       toggle_smallest_step and toggle_largest_step (the second a listed
       miss, a 48-cycle toggle at ss), the block testbench
       ctrl_cosim_tb.sp, and the code sequence that the transistor loop
       prints.
   * - L3
     - A span set at ff gives about 1.2 ps steps at ss.
     - The step budget is 1.0 ps at tt and ff and 1.2 ps at ss, and the
       span is kept at ff.
     - Fine line records (the ff span beside the ss largest step), rows
       fine_overlap and duty_capture at ff.
   * - L4
     - The old loop deck already took 28 to 31 minutes a corner, and a
       line with capture flops and group latches would add 350 to 450
       instances.
     - A fine line of at most 600 instances with no register, a loop deck
       of at most 1,600, and the loop's largest time step set from a
       recorded comparison of 1 ps and 2 ps (runs/loop_time_step.md).
     - The loop bench prints its instance count and time at every corner:
       1,506 instances and 1,328 to 1,469 CPU seconds a corner in the
       whole .ci/run of commit 849aeda, under the plan's 1,800.

7 Review of the plan for the power, jitter and flow benches
============================================================

One more reading of the remaining plan, for faults between its parts and
against the budgets, found five cases. The controller's clock gating, the
word-input constraints and the flow's share of CI answer P2 and P3, and the
power bench answers P1 and the jitter bench P4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - P1
     - The controller on kit transistors is about 30,000 instances, about
       105 CPU-minutes for eight controller cycles.
     - Two decks from one supply, the controller started in the tracking
       state, and the rarely loading registers behind clock gates.
     - Rows power and power_ratio (power bench). The signoff sim run of
       2026-12-24 started the controller deck (31,890 instances) from the
       gate-level state at the lock codes and held the window to the four
       controller cycles of one move of each code each way; the bench
       prints each deck's instance count and CPU time, took 1,424 s of wall
       time and 3,104 CPU seconds, and gave 0.999 mW and a ratio of 1.145.
       The whole .ci/run of commit 9095eea gave the same figures, with
       1,145 and 1,131 CPU seconds for the two controller decks and 186
       and 185 for the analog decks.
   * - P2
     - Nothing drives the controller's 242 fF of clock pins, the 510
       flip-flops alone take about 0.26 mW of clock power, and the clock
       tree's insertion delay sits between the word launch and its capture.
     - Clock gates on the code table, the thermometer outputs and the step
       counts; a tree of kit buffers in the power deck; word inputs
       constrained from decision_shift's clock-to-output at ss and ff
       against ctl_clk at the controller's port.
     - make synth: 14 ICGx1 gates in front of 366 flip-flops, 2,640 cells
       against 3,047. Row flow_hold: the flow bench run of 2026-12-23
       (signoff sim) took the word delays from its own transistor run
       (82.2 ps at ss, 33.1 ps at ff) and closed with 8.4 ps of worst hold
       slack, 18.4 ps on the word inputs, through a clock tree of 87 to
       204 ps. The power deck's tree (a BUFx8 root and a BUFx4 for each 16
       clock pins, also behind each clock gate of more than 16 flip-flops,
       0.23 fF of routed wire a pin) swings ctl_clk by 0.707 V at its
       leaves and takes 83.7 uW (power bench, signoff sim run of
       2026-12-24).
   * - P3
     - CI takes 230 to 256 CPU-minutes before the flow, and a flow threaded
       to the whole machine slows the ss loop job.
     - The whole CI under 80 minutes on eight cores, longest jobs first;
       the flow on two threads, both Liberty corners in one run; the layout
       fault fails before detailed routing; the flow bench fails when
       ctl_clk is missing or an endpoint is unconstrained.
     - The flow bench took 1,064 s of wall time and 1,912 CPU-seconds in
       the run of 2026-12-23, and the layout fault layout_port_output_budget
       stopped after global routing with -529.1 ps of setup slack in 281 s.
       check_setup and the clock section of each report are read by the
       bench (tests/test_flow.py). The whole .ci/run of commit 09d945e took
       55.4 minutes on eight cores (327.5 CPU-minutes) with all four faults
       caught, and that of commit 9095eea, with the power bench, 61.8
       minutes (395.6 CPU-minutes), and that of commit 4bffd35, with the
       jitter bench, 54.1 minutes (347.1 CPU-minutes), all under the 80
       minutes.
   * - P4
     - The jitter plan had no band and no check of its noise path.
     - Tracking bandwidth stated with the figure, thermal and flicker apart,
       known answers in the same run, ps per mV beside it.
     - Stretch row random_jitter (jitter bench). The whole .ci/run of
       commit 4bffd35 and the signoff sim runs of 2026-12-24 gave 0.460, 0.637 and 0.225 ps rms at tt, ss and ff,
       integrated from the tracking bandwidth (15.2, 19.4 and 11.0 MHz,
       from the fine step at the lock code and one move every 16 reference
       periods) to 10 THz, at least 100 times the fastest stage pole (27.1
       GHz at ff). Thermal and flicker are printed apart (0.636 and 0.030
       ps rms at ss). .noise runs on the sparse solver in every stage deck,
       and each run checks kT/C of 1 fF (2.0266 mV against 2.0289 mV at tt)
       and a 4-fin device's drain noise (0.93 to 1.11 times 4kTgm), and
       fails on a stage whose generators are zero or do not add to its
       total. The supply adds 0.68, 0.71 and 0.28 ps rms per mV rms.
       The six failures of the first runs, a missing supply in the stage
       decks among them, are in the design note on the first runs of the
       jitter bench.
   * - P5
     - A search that locks wherever the line has a point would never raise
       out_of_range at 2.5 GHz.
     - The search looks only inside the inner span with both fine codes
       inside their windows.
     - Row logic_out_of_range. Case next_transition_after_pin also runs
       the 38 insertions at 2.5 GHz that leave no edge crossing in the inner
       span, and each raises out_of_range (row logic_bench).


8 Review of the landed controller, power and jitter benches
============================================================

A reading of the RTL, the model's stimulus, the flow's reports and the power
and jitter decks after those benches landed found eight faults between the
parts. The four below are answered here. F18 and F21 to F23 (the
controller's power, the register port's constraints, the word-run load and
the netlist that the power bench runs) stand in the pending list as
controller_power, controller_cells and flow_word_hold_fault until the
controller's power work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - F16
     - The model's fallback sequence wrote CONTROL = 1 at the edge at which
       the reset synchronizer still held the registers, so the write was lost
       and fallback_lock (621, 605 and 589 cycles) was measured with the
       falling loop running.
     - STATUS shows ready (bit 11) and flags a write refused while the
       registers were held (bit 12, cleared by CONTROL bit 3). The model's
       sequences write one edge after the release and read mode, ready and
       write_refused back in every segment, and the model bench stops when a
       segment's mode differs from the one it asks for. The power bench
       checks the same readback in its gate-level runs.
     - Row fallback_lock, now measured in the fallback mode: 605, 603 and
       603 cycles at tt, ss and ff (model bench, signoff sim runs of
       2026-12-24), every fallback segment reading mode 1, ready 1 and
       write_refused 0. With the old write timing a short run reads mode 0
       and write_refused 1. Logic-bench case write_before_release (row
       logic_bench). The power bench's runs read mode 0 and 1 (signoff sim
       run of 2026-12-24).
   * - F17
     - The loop decks gave the code pins 10 ps after ctl_clk, where the
       routed pins settle by about 280 to 321 ps at ss, and the flow bounded
       no skew between the coarse and fine pins. Two periods of latency let
       a stale majority repeat a move.
     - The flow bench reports each group's arrival at the slow, typical and
       fast Liberty corners, and data checks hold every coarse pin within one
       reference period of every fine pin. The decks and the logic bench give
       the pins that latency as named constants, and the vote of the first
       word after a move counts only its two newest decisions, which covers
       up to six stale ones.
     - Flow bench, signoff sim run of 2026-12-24: latest arrivals 302.3
       (coarse), 312.1 (rise_t), 306.7 (fall_t) and 326.6 ps (pol) at ss,
       214.9 to 230.3 ps at tt and 164.6 to 174.7 ps at ff, coarse to fine
       skew 75.1, 48.4 and 34.8 ps, setup slack 19.9 ps and hold slack 11.1
       ps. Loop bench at ss with that latency (signoff sim run of
       2026-12-24): settling 157 cycles, skew -2.36 ps, dither 0.72 ps,
       duty_45 0.25 points, every loop row met, and likewise at tt and ff.
       Logic-bench settling cases and both L2 toggle cases run with the
       slow-corner latency and pass. The listed miss L2 toggle_largest_step
       now toggles every 32 cycles.
   * - F19
     - The flicker part of the jitter estimate came from BSIM-CMG's default
       noise parameters, and the held node gives the stationary variance.
     - The datasheet states both beside the figure, with the supply
       figure's band and the one-period lock at ff.
     - The datasheet's section on random jitter. The estimate's figures are
       unchanged.
   * - F20
     - A preset written after a DVFS step left the point change pending, and
       the next register write started a search that discarded the preset.
       The clock-gate enables carried reset terms that stood in for
       Verilator's start-up.
     - A preset takes the present DVFS point. The reset terms are gone, and
       every bench gives rst_n a falling edge after the synchronizer has
       risen.
     - Logic-bench case preset_after_dvfs_step, which fails on the old
       controller (a search restarts at coarse 4 from a preset at coarse 6).
       The reset test gives no unknown output, and the logic bench and the
       controller unit test pass with the falling edge.


9 Review of the loop on the thermometer fine line
=================================================

A reading of the landed loop's netlists and of the per-cycle skew of both
loops in a whole clean-clone CI run found three faults. The figures below come
from the whole ``.ci/run`` of commit 07edf36 (schematic for the transistor
loop and the mismatch bench, model for the behavioural loop, RTL for the logic
bench).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by, and state
   * - F13
     - The loop bench took its line table at coarse 7 to 9 and gave the model
       one mean coarse step, but the preset lands at coarse 3 at ss and 1 at
       ff, so the model's delay at the landing codes was 0.54 ps off at ss
       and 0.25 ps at ff, and model_agreement missed at ss (34.29 %) and ff
       (20.17 %). The model also took a move over three reference cycles
       where the transistor line takes it in one.
     - Both benches take every coarse unit's delay from one coarse sweep, and
       the loop bench takes its fine table at the coarse code where the preset
       lands. The model's line is split into a head for the select and the
       coarse part and a tail for the fine codes, its code pins take the
       divider's lag of the corner, and its landing is read from its own law
       outputs (design notes on the model at the lock codes and on the model's
       code pins).
     - Loop bench, every corner. Delay error at the landing codes -0.22,
       +0.12 and +0.28 ps at tt, ss and ff. Settling from the step 118
       against 118, 71 against 71 and 87 against 95 cycles, so
       model_agreement is 0, 0 and 9.2 % and met. The per-cycle rising skew
       of the two runs differs by at most 0.81, 1.70 and 2.66 ps from the
       landing to the transistors' settling. The peak after the first
       crossing is 4.19, 3.46 and 3.84 ps on transistors and 4.25, 3.41 and
       3.97 ps in the model, so only ss keeps the 0.5 ps margin inside the
       4 ps band, and the model's law at the codes that the loop holds
       differs from the transistor line's delay by up to 0.22, 0.31 and
       0.30 ps against the 0.2 ps aim. Both stand in the
       pending list (loop_overshoot, model_code_delay). The model bench's
       lock and relock rows hold.
   * - F14
     - fall_offset missed at ss with 5.42 ps after six attempts on sizes and
       flavours, none of which measured which devices carry the variance.
     - A contribution table at ss (make detector-contributions) gives each
       device's shift alone at +15 mV. Three devices carry 60 % of the fall
       variance and three 53 % of the rise variance, and the root sum of
       squares of all 70 devices (1.18 and 1.19 ps) is close to the 40-seed
       sigma (1.13 and 1.31 ps). Those devices and the
       sense flop's tail, input and regenerative devices are built as two or
       four parallel instances, with gate loads that set the tile path's
       timing (design note on the detector's parallel instances).
     - Mismatch bench, every corner: fall_offset 2.08, 2.78 and 2.46 ps at
       tt, ss and ff, met; rise_offset 2.30, 3.03 and 2.38 ps (stretch, ss
       missed by 0.03 ps). Run record of the fall offset, attempts 7 and 8.
       The fall decision at ss settles later than before (106 of 240 tests
       undecided after a cycle, against 2), which the pending list carries as
       fall_decision_settling. The planted fault
       circuit_detector_pull_up_instance leaves out one parallel pull-up and
       fails fall_offset at ss.
   * - F15
     - At 8 of 626 insertions (fast-corner fit, 3.2 GHz, 45 and 55 % input
       with 8 ps of distortion) the controller raised out_of_range although
       a pol 0 lock point existed. At the largest step at ss the rise code
       toggled every 48 cycles, because the first word voted after a move
       held four stale decisions and tied.
     - The search scans coarse 1 to 16 in both polarities and holds a
       transition once both fine codes lie inside their windows (design note
       on the search repeated after a pinned code). The vote of the first
       word after a move counts only its two newest decisions.
     - Logic bench, 40 cases with no failure and no listed miss: case
       next_transition_after_pin locks at all 626 insertions at the ff fit
       and raises out_of_range at each of the 38 insertions at 2.5 GHz with
       no edge crossing in the inner span, next_transition_ss locks at all
       626 insertions at the ss fit, both L2 toggle cases toggle every 32
       cycles, and the DR1 settling cases pass. The controller testbench
       keeps the probe order and the out_of_range cases of the scan.

10 Findings after the scanning search
=====================================

One fault was found in a logic-bench run around the slow-corner law after the
scanning search landed, and one at the fast-corner law's own insertion after
the search that widens from the middle.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F24
     - ss, 4.35 GHz: a lock held at coarse 1 lost its codes after 33 ps of a
       67 ps supply droop.
     - The search widens from the middle, and hand-offs reach coarse 0 and 17.
     - Logic-bench supply_drift cases at ss and ff (row logic_bench).
   * - F25
     - ff fit, 2.5 GHz, own insertion: locks at 45 and 50 % input.
     - Double-edge search opens with a period check: 14 probes without a turn of either vote raise out_of_range.
     - Logic-bench out_of_range_2g5_own cases (rows out_of_range_2g5_own_*).
