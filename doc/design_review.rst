.. ------------------------------------------------------------------------------
.. design_review.rst   review findings of the lubin-edge plan
.. ------------------------------------------------------------------------------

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
       Verilator test tests/rtl of the gear settling 20 ps at 0.5 and
       1.0 ps steps.
   * - DR2
     - ff, 3.2 GHz, 55 % input, inverting polarity: the fall code has to sit
       31.25 ps plus distortion above the rise code, pins at its top, and
       out_of_range rises in normal use.
     - high
     - Each fine span covers a coarse step, 31.25 ps, the largest distortion
       and two steps, and two coarse steps plus two steps (7-bit codes).
       Hand-off when either code reaches an end, both codes shift.
     - Rows duty_capture_low and duty_capture_high (line bench, not built
       yet) and duty_55 (model bench, not built yet).
   * - DR3
     - ff, 12 ps coarse step, 12.5 ps rise span: two adjacent lock points
       are both reachable for about 4 % of insertion delays, so the counted
       step is wrong.
     - high
     - Fine span of at least two coarse steps plus two fine steps.
     - Logic-bench cases counting the step over one coarse step (logic
       bench, built with the search).
   * - DR4
     - ff, 3.2 GHz, 45 % input, 172 ps inner span: one polarity's late window
       exceeds the span, every probe reads late and out_of_range rises.
     - high
     - Inner span at ff of at least 184 ps and under 200 ps. The search
       repeats in the other polarity before out_of_range.
     - Rows lock_range_3g2 and lock_range_5g0 (line bench, not built yet);
       a logic-bench case at the worst window (built with the search).
   * - DR5
     - ss, 45 % input, reload from an inverting 3.2 GHz entry to a 5.0 GHz
       entry of the other polarity: the select flips before the fall offset
       is removed, and the next coarse move leaves a runt.
     - high
     - A reload that changes pol walks fall to rise, flips pol, walks the
       coarse code, then walks fall to its stored value.
     - Row glitch_free (line bench, not built yet); runt count in the
       model's DVFS sequence (model bench, not built yet).
   * - DR6
     - A point or mode change keeps lock set, so codes in transit overwrite
       the new entry, relock takes over 600 cycles and loss_of_lock latches.
     - high
     - A point or mode change clears lock and suspends stores and
       loss-of-lock counting. An empty entry runs the search under
       tile_hold. Entries are written only when lock rises.
     - Logic-bench cases and the relock row (built with the code table).
   * - DR7
     - ff, locked at 5.0 GHz: a restart replays the search and the first
       probe cuts a tile phase to under 6 ps.
     - high
     - tile_hold is asserted from reset or restart until the first lock
       after a search, and only the search makes multi-unit jumps.
     - Logic-bench check of tile_hold during probes (built with the
       search). tile_hold from reset is in tests/rtl.
   * - DR8
     - ss, 5.0 GHz, 1.5 ps steps: half a step on each edge, both detectors
       and a toggle beating against the window give 3.5 to 4 ps of duty
       error against 3 ps.
     - medium
     - Step at most 1.0 ps, locked moves every second cycle, 0.5 ps
       systematic per detector, and both detectors' 3-sigma offsets added
       in the datasheet.
     - Rows duty_45 and skew (loop bench, every corner); the mismatch bench
       prints both offsets (not built yet).
   * - DR9
     - A clock gate in the fall detector's clock path alone adds 6 to 9 ps
       and 0.74 ps sigma, a +3 point duty error.
     - high
     - Both sampling clocks come from one matched true/complement pair with
       equal stages; the fall detector is disabled at its tail.
     - Rows duty_45 and skew (loop bench); fall_offset (mismatch bench, not
       built yet).
   * - DR10
     - ff, 5.0 to 3.2 GHz with stored coarse codes 1 and 18: walk and four
       reversals set lock at exactly 256 cycles.
     - medium
     - After a reload from a valid entry, lock on the first reversal of each
       code.
     - Row relock at every corner (model bench, built with the code table).
   * - DR11
     - The loop bench rebuilt full tables and ran a 25-minute deck in one
       job, and tt came to about 190 minutes of CI.
     - medium
     - Sparse tables for the loop and model benches, one job per bench and
       corner, the loop bench under 25 minutes.
     - The time of each bench at tt and the instance count of the
       transistor loop deck, recorded in the README.
   * - DR12
     - The tile buffer with 40 fF takes 230 to 390 uW, and the controller is
       about 700 cells.
     - low
     - Power budget 1.08 mW, controller budget 800 cells.
     - Row power at tt (power bench, not built yet); cell count from the
       flow bench (not built yet).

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
     - Not built yet (the search comes with the next controller release).
       Listed as search_next_transition.
   * - R2
     - A first lock in the fallback mode writes a valid entry whose fall
       field keeps its reset value, and a later double-edge reload walks the
       fall code to it and leaves a runt on the tile clock.
     - The fall code is stored as an offset from the rise code, with its own
       valid bit that is cleared when the stored pol changes. Without a valid
       offset, fall starts at the rise code.
     - Not built yet (code table). Listed as table_fall_offset.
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
     - Not built yet (DVFS points). Listed as dvfs_freeze.
   * - R5
     - With the lock point between fine codes 63 and 64, all seven bits
       switch at each toggle. A top bit 20 ps late briefly reads 0 or 127
       and moves an edge by about 6 ps against a 4 ps dither limit. The loop
       run's bridges switch all bits together and cannot show it.
     - Retime the fine bits in matched flops beside the line, clocked while
       the edge that they control is outside it, and apply the remaining
       bit skew in the loop bench with a lock point at 63/64.
     - Still open. The case holds on transistors even with the bridges'
       aligned bits: the tt loop run shows single-cycle skew spikes of
       -6.7 ps (moving 62 to 66) and -4.4 ps (63 to 64), and the second one
       sets the settling figure. The retiming flops do not fit the first
       loop's instance budget. Listed as fine_bit_retiming.
