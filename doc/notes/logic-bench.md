# Logic testbench

## 1 Design

The logic bench closes the controller's loops around a behavioural line and detector pair in SystemVerilog, and runs under Verilator (`python3 benches/logic.py`). It runs every case once, with no corner, because it simulates RTL. The script also runs the Icarus reset test (`make reset-test`) and passes its figure on.

The line is event based. Each reference edge that passes the select launches one tile edge, whose delay behind its launching reference edge is base[pol] + insertion + coarse_step × coarse + fine(code). The rise code sets the tile rising edge and the fall code the tile falling edge, as in the line bench tables. The fine law is a table of 128 delays per code, filled for each case from a 1/(a - code) law, an even or linearly growing step, or the fit of the transistor line at ff or ss. A launched edge can never pass one launched before it: it swallows the earlier one, and the runt watch counts that as a runt.

Code changes follow the hardware. A new code set reaches every edge that has not yet passed the coarse unit that changes (the turn-back unit for a fine change), taking half a coarse step per unit as the forward delay. The fine codes travel with the coarse path, so the first edge through a new coarse path is the first to meet the new fine codes. The select releases the old path while its input is low and takes the new one while its input is low, so a change of pol lengthens one line phase.

The line takes the binary codes, and the fine thermometer pins (rise_t and fall_t) are checked against them. After every controller edge of every case, each of the 254 lines must equal the thermometer bit code > k of the binary code that left at that edge, inverted on the lines that drive NMOS legs (odd rise lines and even fall lines). Any difference fails the case, so a thermometer that lags the binary code by a cycle fails every case.

Each detector reads 1 (early) when its tile edge has passed at its reference edge. The shift register is clocked by the reference rising edge and takes the rise decision of the cycle before and the fall decision of the half cycle before, as the transistor flops do. ctl_clk is the reference divided by 8 from its falling edge, 15 ps late, the word register takes the shift register on its rising edge, and the codes reach the line 10 ps after that edge.

## 2 Timing and limits

The figures that the checks use are listed below.

| Quantity | Value |
|---|---|
| Lock from reset | 2,048 reference cycles |
| Relock from a stored entry | 256 reference cycles |
| Settling of 20 ps from reset, preset 20 ps early | 224 reference cycles, skew within 4 ps, duty within 1.5 points |
| Hand-off landing, after the first at that end | two fine steps at the landing code |
| Step count against the line | two fine steps |
| Runt | a tile phase under half the shorter reference phase while tile_hold is low |
| Drift tracked without loss_of_lock | 10 ps over 400 ns |
| loss_of_lock after a 20 ps step | within 96 controller cycles |
| loss_of_lock on a one-way run | at the 16th move since the last reversal, not before |
| Fine thermometer pins | equal to the polarity-adjusted thermometer of the binary codes at every controller edge |
| Toggle in lock | two adjacent values per code, each held exactly 16 reference cycles, over 64 controller cycles from the lock edge |

Edges within 24 reference cycles of a preset write are not watched for runts, because a preset jumps the codes on a running clock by design. A multi-unit coarse move must leave tile_hold high after the edge that makes it. A run is taken to have given up a transition when STATUS returns from the count or from tracking to the search. Every check that needs a lock point first computes it from the line law, and a case whose premise cannot be met fails as a setup miss rather than passing. A lock point lies in the inner span when its rise edge at mid-span fine codes falls between coarse codes 1 and 16, where the search probes, and a coarse code of the inner span holds it with both lock codes between 2 and 125.

## 3 Cases

Each case is named by the review finding or specification row that it covers.

| Id | Case | Line | What is checked |
|---|---|---|---|
| spec | lock_from_reset_pol0, _pol1 | ff fit, 3.2 GHz | one polarity's lock point alone in the inner span, lock in that polarity |
| R1 | lock_point_low_end, _high_end | ff fit, or the narrowest span allowed | inverting point between the end probes with no fall code, lock further in, no out_of_range |
| R1 | next_transition_after_pin | ff fit, 8 ps at 45 % and -8 ps at 55 %, every 1 ps of insertion at 3.2 and 2.5 GHz | at 3.2 GHz a lock point in the inner span at every insertion, and lock from reset within the limit with no out_of_range, skew and duty in their limits; at 2.5 GHz out_of_range and no lock at every insertion that leaves no edge crossing of either edge or polarity in the inner span |
| R1 | next_transition_ss | ss fit, 8 ps at 45 % and -8 ps at 55 %, 3.2 GHz, every 1 ps of insertion | as next_transition_after_pin at 3.2 GHz |
| DR3 | count_low_ratio, count_high_ratio | 0.5 ps and 0.44 ps steps | four counts within two steps at five insertions over a coarse step |
| DR4 | late_window_* | ff fit, ±8 ps distortion, 3.2 GHz, 45 % | late window next to probe 1, lock, no out_of_range |
| DR4 | late_window_over_all_probes | ff fit with a 172 ps inner span | every probe of the starting polarity late, lock found by the search in the other polarity |
| DR5 | reload_flips_pol | ss, 3.2 and 5.0 GHz, 45 % | fall code at the rise code when pol flips, no runt, relock |
| DR6 | first_visit, return_visit, mode_change_while_locked, fallback_round_trip, mode_change_during_reload | tt | lock cleared, search under tile_hold for an empty entry, entries written only at lock, fall offset kept |
| DR7 | restart_while_locked, restart_during_search | ff fit | tile_hold at the restart, lock after the new search |
| DR1 | settle_0p23ps_1_over_i, settle_0p5ps, settle_1p0ps, settle_1p15ps_1_over_i | ff 1/I near code 0, even steps, ss 1/I near code 127 | settling of 20 ps from reset |
| L2 | toggle_smallest_step, toggle_largest_step | ff 1/I with the rise lock point between codes 12 and 13 (0.25 ps steps), ss 1/I between 120 and 121 (1.04 ps), 5.0 GHz, 45 %, coarse 8 | lock from a preset four codes late, then a toggle of each code between two values with a period of 32 reference cycles, no coarse move |
| DR10 | relock_longest_walk | ff fit, 5.0 and 3.2 GHz | relock within the limit, lock at the first reversal |
| R2 | fallback_then_double_edge | ss | no fall offset stored by a fallback lock, double-edge lock stores it |
| R4 | point_before_frequency, frequency_before_point | tt | codes and entries frozen, relock at the new point |
| V1/F1 | handoffs_both_ends | ss 1/I | hand-offs at both ends under a slow drift |
| V4 | fallback_low_end_then_double | ff fit, 3.2 GHz, 45 % | fallback entry at coarse 1 searched afresh in double-edge, no out_of_range |
| F7/V5 | drift_and_step_* | tt 1/I, 1.0 ps | no loss_of_lock over the drift, loss_of_lock after 20 ps, cleared by CONTROL |
| F7/V5 | one_way_run_under_limit, one_way_run_over_limit | 1.0 ps steps, ramps of 11 ps and 24 ps at 0.4 ps/ns, just above the loop's slew | a run of 9 to 15 one-way moves with no loss_of_lock, and loss_of_lock at the 16th move of a longer run |
| spec | out_of_range_2g5 | ff fit, 2.5 GHz | no lock point in the inner span of either polarity, out_of_range raised |
| spec | out_of_range_2g5_own_45, _50, _55 | ff fit, 2.5 GHz, 45, 50 and 55 % input, the path's own insertion (the ff loop's lock codes at 5.0 GHz on the reference edge) and that insertion moved by -10, -5, +5 and +10 ps | out_of_range raised at each insertion |
| spec | supply_drift_ss_rising, supply_drift_ss_falling | ss fit, 4.35 GHz at 50 % and 4.2 GHz at 55 % | the lowest (highest) lock from reset over insertions 1 ps apart, then the path delay ramped up (down) by 67.1 ps at 10 ps over 400 ns; lock held, no flag, skew and duty in their limits |
| spec | supply_drift_sweep_ss, supply_drift_sweep_ff | ss and ff fits, 3.2, 4.0 and 5.0 GHz, 45, 50 and 55 %, insertions 5 ps apart | lock from reset, then ramps of the corner's supply range up and twice that down, as above at every insertion |

## 4 Figures

The script prints the figures below, and exits non-zero when the build, the simulation or the reset test cannot run or prints no summary.

| Figure | Meaning |
|---|---|
| failures | cases that failed and are not listed as known misses, plus listed misses that no longer fail |
| listed_misses | failed cases listed on the pending list under logic_miss_NAME |
| cases | cases run |
| out_of_range_raised | 1 when every 2.5 GHz case raised out_of_range |
| out_of_range_own_45, _50, _55 | 1 when the 2.5 GHz case at the path's own insertion and that duty raised out_of_range, 0 when it did not; left out when the case did not run once |
| unknown_outputs | from the Icarus reset test |
| seconds | run time of the script |

A failed case stays in the bench. Where its cause is known and not yet mended, the pending list carries it as logic_miss_NAME with the reason, and the case prints MISS (listed) in place of FAIL. Each case prints its id, its name and PASS, FAIL or MISS (listed), and each failed check a line that gives the rule, what the controller did and when. `+trace=NAME` on the testbench binary prints the codes, flags and skews of one case at every controller edge.

## 5 Corner fits

`make line-fit` (`python3 tools/line_fit.py --corners ff ss`) runs the sparse line table at ff and at ss through lubin.path.line_table, with its own header and netlist of the leaf cells, and writes benches/logic/line_ff.svh and line_ss.svh. The fine law of each edge is fitted as offset + scale / (pole - code), and the coarse step by least squares over the largest set of settings that lie within 10 ps of one line. Settings off that line are named in the file. The files have to be made again whenever the line or the coarse line changes. The present files come from the thermometer fine line (runs of 2026-12-25). The ff law has its best pole at 1,326 codes (steps 0.46 to 0.56 ps, 0.54 ps rms), and at ss the best pole lies at the end of the searched range (5,000 codes), so the ss law is close to linear (steps 0.79 to 0.83 ps, 0.9 ps rms). The earlier ff file, fitted on the current-starved fine line, had steps of 0.23 to 0.84 ps and a base 76 ps above the present one.
