# lubin-edge

lubin-edge is a deskew DLL with double-edge synchronization for the tile clocks of a many-core accelerator, on ASAP7 FinFETs at 0.7 V, from 3.2 to 5.0 GHz. It delays the global reference so that the rising edge of the tile clock, taken at the 40 fF root of the tile's clock network, lands on the rising edge of the reference. A second loop moves the falling edge on its own, so the tile clock keeps the reference duty. The tile clock buffer sits inside the loop, so its insertion delay and pulse-width distortion are cancelled.

## 1 Block diagram

The analog blocks are hand-written SPICE subcircuits under circuits/, one block a file. The controller is synthesisable SystemVerilog under rtl/ and runs on the reference divided by 8.

```
 ref ──┬─► ref_select ──► coarse_line ──► fine_line ──► tile_buffer ──┬─► tile (40 fF)
       │       ▲ pol          ▲ coarse[18]    ▲ rise_t[127]           │
       │       │              │               ▲ fall_t[127]           │
       ├─► detector_clocks ─► rise sense_flop ◄┼──────────────────────┤
       │                   └► fall sense_flop ◄┼──────────────────────┘
       │      │ decision_shift: word_rise[8] word_fall[8]
       └─► tspc_div8 ─► ctl_clk ─► lubin_ctrl ┴─► tile_hold, lock, loss_of_lock, out_of_range
```

| Block | File | Function |
|---|---|---|
| ref_select | circuits/ref_select.sp | Glitch-free true or inverted reference. pol 0 takes the inverted path, which puts the tile clock in phase with the reference through the inverting buffer |
| coarse_unit, coarse_line | circuits/coarse_unit.sp, circuits/coarse_line.sp | 18 NAND-NAND units with thermometer control, each control retimed by a latch that is transparent while the unit input is low |
| fine_stage, fine_line | circuits/fine_stage.sp, circuits/fine_line.sp | 16 digitally starved inverters. Each side of a stage puts an always-on base device and eight unit legs in series with its inverter device. Each code arrives as 127 thermometer lines from the controller's output registers, and line k switches one leg of stage k mod 16 on the side that carries its edge, so the NMOS and PMOS legs take separate codes |
| tile_buffer | circuits/tile_buffer.sp | Tapered five-stage inverter chain into 40 fF |
| detector_clocks | circuits/detector_clocks.sp | Matched true and complement sampling clocks from ref, and a matched sense pair from the tile node |
| sense_flop | circuits/sense_flop.sp | StrongARM sense amplifier and SR latch, disabled at its tail |
| decision_shift | circuits/decision_shift.sp | 8-bit TSPC shift register at the reference rate and a word register on ctl_clk |
| tspc_div8 | circuits/tspc_div8.sp | Self-starting divide-by-8, retimed to the reference falling edge |
| lubin_edge | circuits/lubin_edge.sp | Analog top, included by the decks |
| lubin_ctrl | rtl/lubin_ctrl.sv and the modules beside it | Calibrating controller (search, step counts, tracking, hand-off, code table, DVFS reloads) with register port, under d_cosim in ngspice. The fine codes are kept in binary and leave as thermometer codes from output registers that load when a code changes. The registers that load rarely sit behind clock gates (rtl/lubin_clock_gate.sv, the kit's ICG cell in synthesis) |

Every device carries junction geometry from circuits/junction.inc, and every local net carries a 0.15 fF wire load (1 fF on each coarse segment), scaled by cap_scale and wire_scale.

## 2 Results

The datasheet (doc/datasheet.rst) gives every row of the specification in both modes with its source, the area estimate of tools/area.py and the figures by topic. The sections below describe each bench and its runs.

The controller now calibrates itself. After reset it holds tile_hold, searches the coarse code in both select polarities, counts the coarse step in fine codes at each end of each fine code, tracks both edges, hands the coarse code on between units, and stores the codes of each DVFS point for a reload after freeze. Its register map is in the architecture document, section 3.

### 2.1 Closed loop on transistors

The loop bench runs the whole analog top on transistors, with the controller under d_cosim, at 5.0 GHz with a 45 % input for 320 reference cycles from preset codes 20 ps early, beside the behavioural loop from the same preset. The controller's thermometer lines reach the fine line through dac_bridge outputs with 10 ps edges. Settling is counted from the first reference edge for the lock rows, and from the cycle at which the preset step lands for the model agreement, which counts the rising skew alone; the figure that also waits for the duty is printed beside it. The transistor deck's TSPC divider starts at any of its phases, so the landing cycle is read from its code pins. Before the loop runs, the bench takes its own line table at the corner (nine fine codes at coarse 8, its two neighbours and one crossed setting, in a copy of the analog top without the decision registers) and the thresholds of the transistor detectors from a run in which the tile edge slides past the reference, and the model's detectors flip at those thresholds. The transistor loop integrates with a 1.9 ps largest step, set from the comparison with 1 ps in runs/loop_time_step.md, and prints the codes of every controller cycle. The bench's line table integrates with the same 1.9 ps step, so that the fit sees the delays that the transistor loop integrates. The figures below come from the whole `.ci/run` of commit 849aeda on a clean clone (2026-12-23; the whole runs of commits 34b3e99 and 9095eea gave the same figures, with the CPU times of section 2.9), with the thermometer fine line (1,506 instances), schematic, with the model rows from the behavioural loop of the same runs.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_tt, lock: settling from cycle 0 (cycles) | at most 224 | 116 | 140 | 170 | schematic |
| skew (ps) | -4 to 4 | 0.25 | -2.36 | 1.41 | schematic |
| dither (ps peak to peak) | at most 4 | 0.67 | 0.77 | 0.55 | schematic |
| duty_45 (points) | -1.5 to 1.5 | -0.21 | 0.25 | -0.30 | schematic |
| model_agreement, skew settling from the step (%) | at most 20 | 8.9 | 32.4 (missed) | 20.0 | model against schematic |
| The same with the duty (%) |  | 8.9 | 1.1 | 20.0 | model against schematic |
| Step lands at cycle, transistors / model |  | 37 / 46 | 45 / 46 | 50 / 45 | schematic / model |
| Skew settling from the step, transistors / model (cycles) |  | 79 / 72 | 71 / 94 | 120 / 96 | schematic / model |
| Rise and fall code values in the last 96 cycles |  | 2 and 2 | 2 and 2 | 2 and 2 | schematic |
| Mean skew in the model (ps) |  | 0.30 | -2.28 | 0.95 | model |
| Detector thresholds, rise / fall (ps) |  | 0.19 / -0.07 | -2.17 / -1.66 | 1.03 / 0.96 | schematic |
| Preset coarse, rise, fall | | 8, 61, 65 | 3, 34, 37 | 1, 36, 40 | bench |
| Line table and detector thresholds (CPU s) |  | 267 | 265 | 275 | bench |
| Transistor loop (s, wall, beside other jobs) |  | 1,214 | 1,175 | 1,266 | bench |
| Whole bench (CPU s) | 1,800 (plan) | 1,361 | 1,328 | 1,469 | bench |

The loop meets lock, skew, dither and duty_45 at every corner, and each code ends toggling between two values. Model agreement on skew alone meets the row at tt and, at its limit, at ff, and misses at ss, where the transistor loop's skew settles 23 cycles before the model's while the figure that waits for the duty agrees within 1.1 %. The settling figure moved by 15 to 40 cycles between 1 ps and 2 ps steps on the current-starved line, so part of that spread is the integration step's. The attempts on this row are recorded in runs/model_agreement.md. The bench took 1,603 to 1,771 CPU seconds a corner in the whole run of commit 4bffd35, under its plan of 30 CPU-minutes, but 1,897 to 2,100 in the whole run of 9095eea (section 2.9), so its margin depends on the load of the machine. The lock transient of the loop and model runs of the whole `.ci/run` of commit 9095eea is plotted in doc/plots/lock_transient.png, and the tuning curves of that run's line bench fine sweep in doc/plots/fine_tuning.png, both made by tools/plots.py (the script behind `make plots`).

### 2.2 Model bench

The model bench takes its own sparse line table, detector thresholds and fit at each corner and runs the behavioural loop (Verilog-A line cells, XSPICE detectors and divider, the controller under d_cosim). Lock from reset starts each DVFS sequence, which then relocks from stored codes, and each select polarity is forced in turn by an extra delay in the tile path. Its table integrates with a 1.9 ps largest step, as the loop bench's does. The figures come from the whole `.ci/run` of commit 849aeda on a clean clone (2026-12-23; the whole run of commit 34b3e99 gave the same figures, with the CPU times of section 2.9), with the thermometer fine line. All are model figures, fitted to schematic tables.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_3g2, lock from reset at 3.2 GHz (cycles) | at most 2,048 | 749 | 613 | 781 |
| lock_time_5g0, lock from reset at 5.0 GHz (cycles) | at most 2,048 | 725 | 605 | 621 |
| relock, worst of the six steps (cycles) | at most 256 | 125 | 101 | 125 |
| Runt pulses over the DVFS runs |  | 0 | 0 | 0 |
| duty_55, worst of 3.2, 4.0, 5.0 GHz and both polarities (points) | -1.5 to 1.5 | -0.43 | 0.61 | -0.55 |
| fallback_lock, worse of 3.2 and 5.0 GHz (cycles) | at most 2,048 | 621 | 605 | 589 |
| Transistor table and detector runs (CPU s) |  | 186 | 186 | 183 |
| Whole bench (CPU s) | 600 (plan) | 488 | 468 | 481 |

A segment counts as locked once lock is set and both the rising skew (within 4 ps) and the duty (within 1.5 points) stay in their bands to its end, for at least a 64-cycle window. A segment that ends with lock set for a whole window, but whose skew or duty does not stay in its band, is a loop at rest: its window's duty error still enters duty_55, and the lock row of that reset is left unprinted with a note, which sign-off fails as not measured (design note on the duty at rest). A segment that ends without a window of lock stops the bench.

### 2.3 Line bench

The line bench runs ref_select, the coarse and fine lines and the tile buffer open loop on transistors at each corner, with the code pins driven as the controller's output cells drive them. It sweeps the coarse code at 3.2 GHz (with spot codes at 5.0 GHz) and both fine codes together at 5.0 GHz, one code a cycle, and then runs the duty spot checks and the glitch runs: pol flips, one-unit coarse steps at ten instants over a period at an odd and an even unit, the reload that flips pol in the controller's order, a change from the fallback mode, and hand-offs both ways at coarse 2, 8 and 15 with the coarse and fine pins moved together at the controller's edge. The definitions of its figures are in the docstring of benches/line.py. It integrates with a 1.9 ps maximum step. The figures below come from the whole `.ci/run` of commit 849aeda on a clean clone (2026-12-23; the whole runs of commits 34b3e99 and 9095eea gave the same figures, with the CPU times of section 2.9), with the thermometer fine line, schematic; they are those of the bench runs of 2026-12-23 on the circuits of e1aab6e to the last digit.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_range_3g2, spare coarse steps at each end at 3.2 GHz | at least 1 | 3 | 5 | 1 |
| lock_range_5g0, spare coarse steps at each end at 5.0 GHz | at least 1 | 5 | 6 | 4 |
| Inner coarse span, codes 1 to 16 (ps) | 184 to 200 at ff (plan) | 276.3 | 407.0 | 193.4 |
| Coarse step, smallest to largest (ps) |  | 17.8 to 19.2 | 26.2 to 28.1 | 12.3 to 13.6 |
| fine_overlap, fine codes beyond the largest coarse step | at least 2 | 96 | 90 | 98 |
| Fine span in the sweep, rise / fall (ps) |  | 78.6 / 78.5 | 102.4 / 102.1 | 63.8 / 63.9 |
| duty_capture_low (%) | at most 45 | 39.83 | 37.00 | 41.44 |
| duty_capture_high (%) | at least 55 | 58.42 | 60.35 | 57.22 |
| Worst duty error of the spot runs at the capture limits (points) |  | -1.47 | -1.96 | -1.72 |
| glitch_free, runt pulses | 0 | 0 | 0 | 0 |
| handoff_error, edge error around a hand-off (fine steps) | at most 2 (project row) | 38.9 (missed) | 41.7 (missed) | 37.3 (missed) |
| Delay sensitivity to supply at mid codes (ps per mV) |  | 0.64 | 0.96 | 0.38 |
| CPU time (s) | 480 (plan) | 859 | 845 | 872 |

The line covers the lock range with spare coarse steps at every corner, each fine code spans a coarse step with wide overlap, and the glitch runs give no runt at any corner (the three runts that the current-starved line gave at ss are gone). The duty capture rows are taken from the swept code law; the transistor spot runs at those limits leave the tile duty up to 2 points off, so they rest on the law until the spot runs settle longer. The hand-off error misses everywhere, because a change launched at the controller's edge reaches edges that are already inside the lines, and the plan moves the change behind the boundary edge only after every row of the specification stands. The bench's largest fine step in the sweep (up to 1.65 ps at ss) is larger than the fine line records give, because an edge in flight meets the next leg in its later stages; the records measure each code settled. The supply sensitivity enters the datasheet, design review F7.

### 2.4 Detectors

The detector threshold records (`make detector-records`, doc/records/detector.md, run of 2026-12-22 on the circuits of commit e6e6dcc, schematic) slide the tile edge past the reference at 5.0 GHz with the tile loaded by 0.5, 1 and 1.5 times 40 fF times cap_scale. At the bench load the systematic offsets are +0.19/-0.07 ps (rise/fall) at tt, -2.17/-1.66 ps at ss and +1.03/+0.96 ps at ff, and over the load spread they move by up to 3.6 ps at ss, against the plan's 0.5 ps. Identical armed first stages on ref and tile held every threshold within 1.2 ps, but delayed the fall decision at ss so much that the transistor loop settled slower than the model and model_agreement missed at ss. That design was not kept, and the attempts are recorded in runs/detector_offset.md.

The mismatch bench draws DELVTRAND from a normal distribution of 15 mV sigma for every device of detector_clocks and both sense_flops, for 40 fixed seeds, and finds each detector's offset by bisecting the tile edge to 0.19 ps, all 40 samples in one deck. The figures below, in ps, come from the sign-off run of commit e6e6dcc, schematic and untrimmed.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| fall_offset, mean plus three sigma | at most 3 | 2.57 | 5.42 (missed) | 2.39 |
| Fall offset mean / sigma |  | -0.27 / 0.77 | -2.04 / 1.13 | +0.85 / 0.51 |
| rise_offset, mean plus three sigma (stretch) | at most 3 | 2.79 | 6.14 (missed) | 3.02 (missed) |
| Rise offset mean / sigma |  | +0.17 / 0.87 | -2.21 / 1.31 | +1.25 / 0.59 |
| CPU time (s) | 300 (plan) | 243 | 249 | 219 |

At ss the mean offset of both detectors is about -2 ps, because the slower tile edge at 48 fF delays the tile pair's first stage, so fall_offset misses there. Six attempts on this row are recorded in runs/fall_offset.md. The datasheet (doc/datasheet.rst, section 4) adds both detectors' offsets to the nominal skew and duty as an estimate (design review DR8).

### 2.5 Controller

The logic bench closes the controller's loops around a behavioural line with the measured 1/I law (and, for the 2.5 GHz case, the law fitted to the fast-corner line table in benches/logic/line_ff.svh, made by `make line-fit`) and a detector with the real latency. On every controller cycle of every case it also checks that the 254 thermometer lines carry the codes that leave at the same edge. A run of `python3 benches/logic.py` on 2026-12-23 on the controller with the thermometer output registers (38 s) gives 37 cases: 35 pass and two are listed misses, so logic.failures = 0, logic.listed_misses = 2 and logic.out_of_range_raised = 1, and the Icarus reset test gives logic.unknown_outputs = 0 with the thermometer lines included.

The first listed miss is case R1 next_transition_after_pin. It sweeps 626 insertions on the fast-corner fit at 3.2 GHz with 8 ps of pulse-width distortion and reaches the search's next-transition path at 8 of them. Each ends in out_of_range, because at a hand-off each code moves by the count of the pinned end, so a wide spread between the codes leaves no room, and the search sent on flips back to the polarity of the first search. The second is case L2 toggle_largest_step (ss 1/I law, 1.04 ps steps at rise code 120/121, 5.0 GHz, 45 % input). After lock the rise code holds each of its two values for 24 reference cycles, a 48-cycle toggle against 32. With a tile delay of about three reference periods the first word voted after each move holds four decisions on edges launched with the old code and ties, and a tie makes no move. The fall word, sampled half a cycle later, keeps its majority and toggles every 32 cycles, and case toggle_smallest_step (ff, 0.25 ps steps) toggles every 32 cycles on both codes. Both misses stand on the pending list. The cases one_way_run_under_limit and one_way_run_over_limit hold loss_of_lock to the sixteenth one-way move, and a copy of the controller that trips at eight moves failed both. The planted fault, a reload that flips pol before the fall code has reached the rise code, fails the DR5 case.

ASAP7 has no flip-flop with an enable, so every register that holds its value takes a multiplexer. The registers that load rarely therefore sit behind the kit's clock-gating cell, one gate for each register group: the rise and the fall thermometer outputs (each clocked only in a cycle that moves its code), each table entry and each stored fall offset, and the lower and upper step count of each fine code. That makes 14 gates in front of 366 of the 510 flip-flops. In simulation the gate is a latch and an AND gate (rtl/lubin_clock_gate.sv), and synthesis reads rtl/asap7_clock_gate.v in its place, which instantiates ICGx1 with its scan enable tied low. The logic bench, the reset test and the transistor loop at tt gave the same results with the gated controller: 35 cases pass with the two listed misses, unknown_outputs = 0, and the loop bench run of 2026-12-23 at tt (signoff sim, schematic) settled in 116 cycles with 0.246 ps skew, 0.673 ps dither and -0.212 points of duty error, as in section 2.1.

`make synth` reports the mapped controller on the slow-corner LVT Liberty of the stock flow, the flavour that the flow uses (section 2.11). The table below gives its figures before and after the clock gates, from runs of 2026-12-23 with the same Yosys. The plan's budget of 800 cells stays missed.

| RTL | Cells | Flip-flops | Clock gates | Cell area (um2) |
|---|---|---|---|---|
| Before the clock gates | 3,047 | 510 | 0 | 452.7 |
| With the clock gates | 2,640 | 510 | 14 | 411.9 |

### 2.6 Fine line

The fine line is a chain of 16 digitally starved inverters with no analog node and no register. Each side of a stage puts an always-on base device (5 fins, slvt on the pull-up and rvt on the pull-down) and eight unit legs in parallel, in series with the inverter device (18 and 15 LVT fins). The legs are graded from two fins down to a stack of two one-fin devices in the order in which the code turns them off, because each step grows as the side current falls, and the grading holds the largest step within 1.8 times the smallest at every corner. Each code arrives as 127 thermometer lines, and line k switches one leg of stage k mod 16 on the side that carries its tile edge, so a move of any size switches only the legs between the old and the new code. The line holds 546 BSIM-CMG instances, and the analog top 1,506.

The fine line records (`make fine-line-records`, doc/records/fine_line.md, schematic) give the figures below. They come from the run that started on 2026-12-23 at 09:34 on the committed circuits (commit d231313, whose circuits are those of the later commits too), which met every limit of the records in 146 CPU-minutes.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Span, rise / fall (ps) |  | 75.5 / 75.2 | 101.6 / 103.4 | 60.8 / 60.7 |
| Largest step, rise / fall (ps) | 1.0 (1.2 at ss) | 0.71 / 0.71 | 1.00 / 1.09 | 0.58 / 0.60 |
| Largest over smallest step, rise / fall | at most 2 | 1.47 / 1.60 | 1.53 / 1.75 | 1.57 / 1.77 |
| Negative steps |  | none | none | none |
| Insertion delay at codes 64/64, rise / fall (ps) |  | 184.1 / 182.8 | 254.3 / 251.5 | 140.3 / 139.5 |
| Static current with no clock (nA) |  | 38.9 | 1,070 | 2.3 |
| Switching power at 5.0 GHz, codes 64/64 (uW) | 250 (plan, tt) | 155.5 | 137.5 | 188.8 |
| Supply sensitivity of the whole path, rise / fall (ps per mV) |  | 0.63 / 0.64 | 0.95 / 0.96 | 0.39 / 0.40 |
| Worst edge after a code change, beyond its settled places (nominal steps) | at most 1 | 0.37 | 0.90 |  |

The code changes are 63 to 64, 64 to 96 (a hand-off-sized move), 64 to 60 and back, each at ten instants of a 5.0 GHz period. Over 20 fixed seeds of 15 mV threshold offset on every fine-line device at tt, every step of either code stays between +0.71 and +1.48 nominal steps (limit -0.5 to +2), and the span within 2.6 % of nominal (limit 10 %). The worst seed is 16. `make worst-seed-loop` ran the loop bench at tt with every one of the top's 546 fine-line devices offset as in seed 16 (doc/records/worst_seed_loop.md, run of 2026-12-23 10:06 at commit 0701377, schematic, the model without mismatch): settling 116 cycles (limit 224), skew 0.04 ps, dither 0.74 ps, duty error 0.04 points, and each code ends on two values; its skew settled 79 cycles after the step against the model's 72. The bench took 1,416 CPU seconds.

The records hold the duty capture's code pairs at ss, at 3.2 and 5.0 GHz with 45 and 55 % input: in the follower polarity the tile keeps the input duty with the rise code at 0 and at 127, and in the inverting one the tile high time moves by a tenth of the period from the end of the rise code's span that reaches it (rise 127 with fall 106 and rise 0 with fall 28 at 5.0 GHz, rise 127 / 91 and 0 / 43 at 3.2 GHz), each fall code from the ss delay law of the same run. Every tile phase of all twelve pairs swings to within 5 % of both rails, and the tile duty lands within 1.6 points of the duty sought (43.4 to 56.5 %; the distortion of the coarse line and the select, which the line bench adds, is left out there). The extreme pairs rise 0 / fall 127 and 127 / 0, which no capture uses, leave no low phase of a 200 ps period at ss (design note on the wide-pair collapse).

### 2.7 Doubled wire loads

Nothing analog is drawn on this kit, so the layout step is a run at the slow corner with every wire load doubled (wire_scale = 2). `make wire-loads` (tools/corner_runs.py) runs the line bench, the detector threshold run and the loop bench at ss with the wire loads as drawn and doubled, and writes doc/records/wire_loads.md. The runs started on 2026-12-23 at 14:50 at commit c0910d3, with the thermometer fine line (the circuits of commit d231313), schematic, with the loop's model figures from the behavioural loop.

| Figure | Limit | ss, wires as drawn | ss, wires doubled |
|---|---|---|---|
| lock_range_3g2 / lock_range_5g0 (spare steps) | at least 1 | 5 / 6 | 6 / 7 |
| Inner coarse span (ps) |  | 407.0 | 580.4 |
| Coarse step, smallest to largest (ps) |  | 26.2 to 28.1 | 37.2 to 39.8 |
| fine_overlap (fine codes) | at least 2 | 90 | 78 |
| duty_capture_low / duty_capture_high (%) | 45 / 55 | 37.00 / 60.35 | 38.17 / 59.21 |
| Runts in the glitch runs (select, coarse steps, reload, mode change, hand-offs) | 0 | 0 | 0 |
| Delay sensitivity to supply (ps per mV) |  | 0.96 | 1.15 |
| Detector thresholds, rise / fall (ps) |  | -2.17 / -1.66 | -3.08 / -1.82 |
| Loop settling (cycles) | 224 | 140 | 164 |
| Skew (ps) | -4 to 4 | -2.36 | -3.15 |
| Dither (ps) | 4 | 0.77 | 0.82 |
| duty_45 (points) | -1.5 to 1.5 | +0.25 | +0.58 |
| model_agreement (%) | at most 20 | 32.4 (missed, as in sign-off) | 6.8 |

With doubled wires the loop still settles within its row and holds every loop row: the skew moves by 0.8 ps towards its limit, mostly because the rise detector's offset grows by 0.9 ps as the tile edge slows, the dither hardly moves, and the duty error grows by 0.3 points. The coarse step lengthens by 41 %, so the range margin grows by a step at each frequency and the fine overlap shrinks from 90 to 78 codes, far above two. The duty capture margins move by about a point. The line bench with doubled wires did not finish cleanly. Its 5.0 GHz spot at coarse 16 measures an edge that meets the move to code 17 inside the line, now four periods long, and gives 996.8 ps against 963.1 ps at code 16 in the sweep, which is the bench's own timing. Its hand-off down from coarse 3 to 2 loses one tile pulse (a missing cycle, no runt), which the same move at ss with the wires as drawn does not, so handoff_error and the runt total are not printed there; each runt group that ran printed 0, and the fall delay at coarse 7 spread by 1.73 ps in the sweep. The case stands on the pending list as wire_loads_line_bench, with the analysis in the design note on the doubled-wire table.

### 2.8 Crossings

`make crossings` (tools/corner_runs.py) runs each block's shortest bench once outside sign-off at the crossings that the specification's ranges allow: the line bench for the select, lines and tile buffer, the loop bench's detector threshold run for the detectors and decision registers, and a start-up run of the divider. The record is doc/records/crossings.md, from runs started on 2026-12-23 at 14:50 at commit c0910d3, with the thermometer fine line, schematic. Its main figures follow.

| Figure | Limit | ss, 0.665 V, -40 C | ff, 0.665 V, 125 C | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|---|
| Line bench | runs | ran | ran | stopped after its figures | ran |
| lock_range_3g2 / lock_range_5g0 (spare steps) | at least 1 | 4 / 6 | 3 / 5 | 4 / 6 | 2 / 4 |
| Inner coarse span (ps) |  | 356.4 | 247.4 | 349.1 | 221.5 |
| fine_overlap (fine codes) | at least 2 | 91 | 98 | 94 | 95 |
| duty_capture_low / duty_capture_high (%) | 45 / 55 | 38.72 / 59.46 | 39.52 / 58.56 | 36.70 / 60.67 | 41.67 / 57.17 |
| glitch_free (runts) | 0 | 0 | 0 | 0 | 0 |
| handoff_error (fine steps) | at most 2 | 42.9 (missed) | 35.5 (missed) | 36.1 (missed) | 39.8 (missed) |
| Delay sensitivity to supply (ps per mV) |  | 1.05 | 0.56 | 0.87 | 0.43 |
| Detector thresholds, rise / fall (ps) | 0.5 (plan) | -0.96 / -1.33 | +0.46 / +0.26 | -0.37 / -0.09 | +0.44 / +0.18 |
| Divider ratio after start-up | 8 | 8 | 8 | 8 | 8 |

Every row of the specification holds at every crossing, and only the project's own handoff_error misses, as at the sign-off corners. With the thermometer fine line the line bench now runs at slow and cold, where the current-starved line lost an edge, and the fine span at fast and hot with low supply is 78 ps, where the current-starved line's 48 ps left duty_capture_high at 54.38 %. With low passives at ss the bench printed every figure and then stopped, because the rise delay at coarse 12 spread by 1.55 ps over its edges in the sweep, more than the 1 ps that the bench accepts; that case stands on the pending list as crossing_line_bench.

### 2.9 Simulation cost

The whole `.ci/run` of commit 4bffd35 on a clean clone with an empty HOME (2026-12-24), the first with the jitter bench, took 54.1 minutes of wall time on eight cores, against the project's limit of 80 minutes, and 347.1 CPU-minutes (user 341.7, system 5.5). It ended SIGNOFF OPEN with 23 of 26 items of the specification passing and every failure on the pending list, and all four planted faults were caught in 967 s of wall time. The main sign-off took 2,214 s. Every figure of the loop, line, model, mismatch, power, flow and logic benches was that of the whole run of commit 9095eea, which took 61.8 minutes and 395.6 CPU-minutes. Each bench at each corner runs as its own job, one job a core (`signoff run -j` takes the core count), the flow bench runs the stock flow on two threads and the power bench runs up to four ngspice decks side by side, so the jobs share the machine and their times are inflated by a varying amount. The table below gives the CPU time of each bench at each corner, in seconds, from the run of 4bffd35 (that of 9095eea in brackets).

| Bench | tt | ss | ff | Plan |
|---|---|---|---|---|
| loop | 1,631 (1,962) | 1,603 (1,897) | 1,771 (2,100) | 1,800 |
| model | 547 (656) | 526 (611) | 554 (625) | 600 |
| line | 1,029 (1,240) | 1,006 (1,228) | 1,035 (1,247) | 480 |
| jitter | 318 | 301 | 322 | 300 |
| mismatch | 165 (199) | 173 (207) | 165 (190) | 300 |

The power bench took 1,351 s of wall time and 2,600 CPU seconds at tt (1,514 s and 3,096 in the run of 9095eea), the flow bench 1,157 s of wall time and the logic bench 62 s. The configuration lists the benches longest first, but sign-off starts the benches that run at every corner before those that run at none, so the power and flow benches start about 15 minutes into the run. In the fault runs, the line fault reruns the line bench and the detector fault the model bench at the three corners side by side, and the layout fault reruns the flow bench up to global routing. The line bench misses its plan (line_bench_time) and the jitter bench misses its plan by up to 22 s (jitter_bench_time). The loop and model benches met their plans in this run and missed them in that of 9095eea. The earlier aim of 150 CPU-minutes was replaced by the wall-time limit of 80 minutes on eight cores; the eight attempts on the CPU time and their analysis are in runs/ci_cpu_time.md.

### 2.10 From the model to transistors

The loop was first closed on behavioural blocks and then moved to transistors block by block, at tt from one preset (pol 0, coarse 4, rise 10, fall 3), with the tracking-only controller that came before the calibrating one. The decks of every step are kept under benches/steps/ and are written and run by `make steps`. The figures below come from one run of `python3 tools/step_decks.py --run` on 2026-12-21 with the current-starved fine line, and were not taken again with the calibrating controller. The decks are now written for the thermometer fine line (2026-12-23, preset pol 0, coarse 8, rise 61, fall 65) and have not been run in that form. Step 1 is the model, step 4 the schematic, and steps 2 and 3 mix the two.

| Step | Transistor blocks | Instances | Settling (cycles) | Skew (ps) | Dither (ps) | Duty (points) | Run time (s) |
|---|---|---|---|---|---|---|---|
| 1 | none (model) | 0 | 188 | 0.11 | 0.99 | -0.10 | 55 |
| 2 | select, lines, tile buffer | 612 | 237 | 0.97 | 3.79 | -0.02 | 655 |
| 3 | step 2 and detector clocks, sense flops | 682 | 213 | -0.94 | 1.88 | 0.33 | 717 |
| 4 | the whole analog top | 1,090 | 213 | -0.12 | 2.80 | -0.08 | 1,319 |

In steps 1 to 3 the detectors or the registers and divider are XSPICE blocks with explicit 1 ps or 0.5 ps delays.

### 2.11 Controller layout

The flow bench takes lubin_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) from its RTL, with the design configuration in flow/config.mk and the constraints in flow/lubin_ctrl.sdc. ctl_clk is the 5.0 GHz reference divided by 8 (1,600 ps). The flow repairs and reports the kit's slow and fast Liberty corners in one run, and the constraints derate every delay by 5 % (0.95 early, 1.05 late) with 10 ps of clock uncertainty. The flow builds the clock tree through the 14 clock gates.

Before the flow starts, the bench runs tspc_div8 and both decision_shift blocks on transistors at ss and ff, with 1 fF on ctl_clk for the root of the controller's clock tree and 1 fF on each word line, and takes the word register's clock-to-output from those runs. The word inputs are then constrained against ctl_clk at the controller's clock port, ahead of its tree, so the hold check covers the tree's insertion delay between the word launch and its capture. The other ports are constrained as the table below gives.

| Ports | Constraint |
|---|---|
| word_rise, word_fall | clock-to-output of decision_shift: latest at ss, earliest at ff, with its output edges |
| reg_write, reg_addr, reg_wdata, freeze, dvfs_point, rst_n | 100 ps after ctl_clk (a flop of the port's master on the same clock), driven by a BUFx2 |
| reg_rdata, tile_hold, lock, loss_of_lock, out_of_range | a quarter period left to the tile, 1 fF |
| pol, coarse, rise, fall, rise_t, fall_t, fall_enable | settled within two 5.0 GHz reference periods of ctl_clk at the port, less 10 ps to the legs, 2 fF |

The flow runs on LVT cells, and synthesis leaves out the kit's adder cells. On the default RVT cells the synthesised controller had a register-to-register path of 2.19 ns at the slow Liberty corner, and the repair after the clock tree stopped on a half adder's second output (design note on the controller timing at the slow Liberty corner). The bench fails when a report is missing or cannot be read, when check_setup finds an unclocked pin or an unconstrained endpoint, or when ctl_clk is missing from the report of the stage. When global routing leaves negative slack, it prints that stage's slack and stops before detailed routing.

The figures below come from `signoff sim signoff/lubin_edge.toml flow` on 2026-12-23 on the committed RTL and constraints, with the flow on two threads. The whole `.ci/run` of commit 09d945e gave the same figures, in 1,191 s of wall time beside the other jobs.

| Figure | Limit | Value |
|---|---|---|
| flow_routing, detailed-route violations | 0 | 0 |
| flow_setup, worst setup slack over both corners (ps) | at least 0 | 38.9 |
| flow_hold, worst hold slack over both corners (ps) | at least 0 | 8.4 |
| Smallest period of ctl_clk (ps) |  | 1,561.1 |
| Word register clock-to-output, latest at ss / earliest at ff (ps) |  | 82.2 / 33.1 |
| Standard cells, fill left out (taps, ties and buffers in) |  | 5,216 |
| Flip-flops / clock gates |  | 510 / 14 |
| Cell area (um2) |  | 616.0 |
| Die (um2) |  | 1,594 |
| Wall time of the bench (s) |  | 1,064 |
| CPU time (s) |  | 1,912 |

Beyond the cells of synthesis, the flow's logs of that run name 331 tap and end cells, 401 tie cells and 348 port buffers, and the clock tree and timing repair add buffers and inverters, while the floorplan removes 259 buffers, so the counts are given here as the flow reports them rather than as a sum. A timing run of OpenSTA on the final database and its extracted parasitics, with both corners loaded, places the worst setup slack on the binary code outputs at the slow corner (fall[0] settles 341 ps after ctl_clk) and the worst hold slack on the reset synchronizer at the fast corner. The words reach their capture with 18.4 ps of hold slack at the fast corner and 384.7 ps of setup slack at the slow one. The clock tree reaches the flip-flops 87 to 204 ps after the clock port. The loop and model decks give the controller 10 ps from clock to output, so at the slow corner each first word after a move holds one or two more stale decisions in silicon than in the decks. That case stands on the pending list as code_output_latency.

The routed layout is shown in doc/plots/controller_layout.png (routing layers M1 to M7), made by tools/layout_plot.py from the GDS of the same run. No DRC of the KLayout deck and no LVS were run on it; the flow's `make lvs` fails as installed.

### 2.12 Power

The power bench runs two transistor decks at tt, 5.0 GHz and 45 % input from one supply value. Each block has a supply source of its own, and each source's power is averaged over four controller cycles (32 reference cycles), in which each fine code makes one move up and one move down, as it does at lock.

The analog deck holds the blocks of the analog top at their lock codes with the 40 fF tile load. The bench takes the lock codes from its own line table, the loop bench's, through the model's preset law with no early offset (pol 0, coarse 9, rise 64 and fall 67 in this run). tspc_div8 drives the root of the controller's clock tree, whose leaves carry the controller's clock pins as capacitors (0.49 fF for a flip-flop and 2.27 fF for a clock gate, the typical Liberty), and each word output carries the controller's input pins on it. The code lines that move follow the controller's outputs of the gate-level run below through sources with 10 ps edges, and the power of those sources is the code lines' gate charge.

The controller deck holds the synthesised controller on kit transistors. Yosys write_spice puts build/synth/lubin_ctrl.v onto the kit's schematic cell netlist (asap7sc7p5t_28_L.cdl), because the extracted one stops at power-up. Each cell's signal nets carry an even share of that cell's extracted wiring capacitance from the kit's extracted netlist, and every signal net carries 0.23 fF of routed wire for each sink pin, the mean of the routed nets of the flow run of 2026-12-23. A fixed tree of kit buffers drives the clock pins. A BUFx8 root drives one BUFx4 for each 16 clock pins on ctl_clk, and each clock gate with more than 16 flip-flops behind it drives BUFx4 leaves of its own. The root is driven through an inverter of the divider's output size. The words change as decision_shift's register drives them, with the clock-to-output and edge of the bench's own transistor run of tspc_div8 and decision_shift at tt.

The deck starts in the tracking state at the lock codes. An Icarus run of the synthesised netlist, with the cell functions of the kit's Liberty, takes the preset writes of the loop bench and closes a behavioural loop until both codes toggle in the half-rate gear. Its outputs must equal those of the RTL run of the same testbench in every cycle, and it gives the level of every net and flip-flop at the chosen edge. The inner nets of each cell, the flip-flops' slave nodes among them, start from an operating point of one instance of that cell at its input setting, with the slave node held at its state in that small deck (design note on the start of the controller deck). The bench fails unless the transistor controller gives the gate-level run's codes before the first edge and after each of the four. The largest time step is 5 ps.

The table below gives the power of each block from `signoff sim signoff/lubin_edge.toml power` on 2026-12-24 (schematic, the controller on the kit's cells). The whole `.ci/run` of commit 9095eea gave the same figures for every block in both modes. The fallback mode holds the falling detector's tail off and the fall word at a tie.

| Block | Plan (uW) | Double-edge (uW) | Fallback (uW) |
|---|---|---|---|
| fine_line | 250 | 156.0 | 156.0 |
| coarse_line | 200 | 83.4 | 83.4 |
| ref_select | 40 with detector_clocks | 9.7 | 9.7 |
| tile_buffer and 40 fF | 300 | 167.1 | 167.1 |
| detector_clocks, both sense_flops and both decision_shift | 150, and detector_clocks' part of 40 | 108.5 | 90.4 |
| tspc_div8, driving the tree's root | 30 | 7.4 | 7.4 |
| Moving code lines, gate charge | | below 0.1 | below 0.1 |
| Clock tree of the controller | 250 with the controller | 83.7 | 83.7 |
| lubin_ctrl, 2,640 cells | 250 with its tree | 383.4 | 275.1 |
| Total, row power and its limit (mW) | 1.5 | 0.999 | 0.873 |

The row power is met with 0.50 mW to spare, and power_ratio (stretch) is met at 1.145 against 1.15. The analog blocks draw 0.532 mW, as the earlier transistor loop run near lock (0.53 mW over 60 cycles) gave. The controller and its clock tree take 0.467 mW against the plan's 0.25 mW, and the analog blocks, which stay under their budgets, give the margin to the limit. The fallback mode saves 108 uW in the controller and 18 uW in the falling detector. The parts of the controller's power (flip-flops, logic, wiring) were not measured apart. In the controller deck ctl_clk swings 0.707 V at the tree's leaves (the analog deck's lumped leaves 0.705 V in the CI run), the tree with the real pins takes 83.7 uW against 58.8 uW with the Liberty pin capacitances alone in the analog deck (CI run), and the inverter that drives the root takes 0.4 uW, which the divider of the analog deck counts.

The analog deck holds 1,550 BSIM-CMG instances and the controller deck 31,890. In the whole `.ci/run` of commit 9095eea the analog decks took 186 and 185 CPU seconds and the controller decks 1,145 and 1,131 (double-edge and fallback), and the bench 1,514 s of wall time and 3,096 CPU seconds. The other 449 CPU seconds went to the line table, the detector and word runs, the cell level decks, Yosys and the gate-level runs. The signoff sim run took 1,424 s and 3,104 CPU seconds. The code-line sources draw under 0.1 uW, because one line of each code moves each way in the window.

### 2.13 Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter that the lines and the tile buffer add is an estimate, and the jitter of a noiseless run is never given as one. The jitter bench takes its own short line table at the corner (fine codes 0, 32, 64, 96 and 127 at coarse 8, and code 64 at coarse 7 and 9) and the lock codes that the model's preset law gives with no early offset at 5.0 GHz and 45 % input. A transient of the select, both lines, the tile buffer, the 40 fF load and the detector clock pair at those codes gives every node. From the tile's rising edge, and from its falling edge, the bench walks back through the stages that carried it to the ref pin, taking at each stage the input that crossed half the supply last. Each stage is then copied into a small deck of its own, with its channel-connected devices, its gate loads and its wiring, and with the supply, its inputs and the far nodes of its loads held at the levels that the transient gives them when the stage output crosses half the supply. The output node is held at that level through a 1 MH inductor, which leaves it free for noise, and .noise on the sparse solver integrates its output noise over the band. That voltage divided by the output's slope at the crossing is the stage's timing error, and the stages add in quadrature. The thermal part is every white generator (channel, gate and series resistance) and the flicker part the 1/f generators.

The band starts at the loop's tracking bandwidth. In the settled gear the controller moves a fine code by one step Δ at most every other controller cycle (T = 16 reference periods), so it follows a wander of amplitude A only up to Δ/(2πAT). With A = 2 ps, half the dither row's 4 ps peak to peak, and Δ the fine step of the line law at the lock code, this is 11 to 19 MHz. The band ends at 10 THz, at least 100 times above the fastest stage pole (the bench fails otherwise). The bench checks two known answers in the same run and fails when they miss: kT/C of 1 fF integrated by the same noise path (within 2 % of the value at the corner's temperature, 2.03 mV at 25 C), and the white drain noise of a 4-fin nmos_lvt at 0.65 VDD on its gate and VDD on its drain, read as a current at 10 GHz, within 0.5 to 2 times 4kTgm at its operating point. It also prints the tile edge's delay change for a 10 mV lower supply on the path, as ps rms of jitter per mV rms of supply noise above the tracking bandwidth.

A second estimate of fine stage 8 stands beside the first. A transient of fine stages 4 to 12 at the lock codes puts 24 charge kicks of 0.02 fC, one a cycle, across the rising transition of stage 8's output, and the shift of stage 11's edge over the charge gives the stage's impulse sensitivity. The white noise current of the stage at each kick's bias point comes from a copy of the stage held at that point, and the two give the stage's timing error. The first estimate holds the bias of one instant, over the whole band, so it is expected to read higher.

The table below gives the figures of the whole `.ci/run` of commit 4bffd35 (2026-12-24, schematic, estimate). The `signoff sim` runs of the bench at each corner on the same day gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| random_jitter, tile rising edge (ps rms, stretch limit 0.8) | 0.460 | 0.637 | 0.225 |
| Tile falling edge (ps rms) | 0.452 | 0.624 | 0.219 |
| Thermal / flicker part (ps rms) | 0.459 / 0.026 | 0.636 / 0.030 | 0.225 / 0.015 |
| ref_select / coarse_line / fine_line / tile_buffer (ps rms) | 0.158 / 0.343 / 0.242 / 0.100 | 0.261 / 0.403 / 0.383 / 0.167 | 0.101 / 0.126 / 0.145 / 0.059 |
| Stages on the rising edge's path | 45 | 33 | 31 |
| Lock codes, coarse / rise / fall | 9 / 64 / 67 | 3 / 61 / 65 | 2 / 52 / 57 |
| Band (MHz to THz) | 15.2 to 10 | 19.4 to 10 | 11.0 to 10 |
| Slowest and fastest stage pole (GHz) | 2.7, 18.3 | 2.4, 12.9 | 3.6, 27.1 |
| Supply (ps rms per mV rms) | 0.68 | 0.71 | 0.28 |
| kT/C of 1 fF, run against expected (mV) | 2.0266 / 2.0289 | 2.3420 / 2.3446 | 1.7922 / 1.7942 |
| Drain noise over 4kTgm | 1.01 | 0.93 | 1.11 |
| Fine stage 8, impulse sensitivity against the first estimate (fs rms, thermal) | 41.9 / 50.4 | 72.1 / 81.1 | 24.4 / 31.4 |
| Bench time (CPU s, wall s beside the other jobs) | 318, 254 | 301, 252 | 322, 237 |

The stretch row is met at every corner. Thermal noise carries nearly all of it, and flicker adds at most 0.03 ps rms above the tracking bandwidth. The three largest single sources are the NMOS of ref_select's output stage and the two NMOS of the first coarse unit's return NAND (0.16, 0.15 and 0.15 ps rms at ss). These stages have the slowest edges, because the select output drives the first coarse unit and that unit's return NAND drives the 18-fin and 15-fin gates of the fine line's first stage. A supply noise of 1 mV rms on the path adds 0.28 to 0.71 ps rms, as much as the whole random part, so the supply of the lines needs its own filtering. The impulse-sensitivity estimate of fine stage 8 is 0.78 to 0.89 times the first. The figures by source are plotted in doc/plots/jitter_by_source.png, made by tools/plots.py from the runs of that CI run. The bench takes 301 to 322 CPU seconds against the plan's 300, which stands on the pending list as jitter_bench_time. The fallback mode was not run by this bench. No planted fault aims at it.

## 3 Sign-off

The project needs the `signoff` command, which judges every row of the specification at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending, which CI prints after each run.

The main job builds everything and runs the whole sign-off:

```
make signoff
```

The tests (measurements, deck text, line fit and model, controller under Verilator, logic-bench parsing) run with:

```
make test
```

`.ci/run` installs what it uses, runs both, and prints signoff/pending.

The benches of the sign-off are loop, line, model, jitter and mismatch (every corner) and power, flow and logic (no corner; power runs the typical corner, the only one of its rows), listed longest first. Four planted faults rerun a bench on a patched copy. The layout fault layout_port_output_budget gives the register port's outputs the whole period as external delay instead of a quarter; global routing then leaves negative setup slack, and the flow bench stops before detailed routing and fails flow_setup (a run of the bench on a patched copy on 2026-12-23 gave -529.1 ps in 281 s). The other three are logic_early_pol_flip (the logic bench), circuit_line_pmos_base, a 15-fin PMOS base in every fine stage that shrinks the fine span and must fail duty_capture_high (the line bench at every corner; a run of it at ff gave 45.5 % and 53.1 % for the two capture rows), and circuit_detector_sense_fins, which gives the tile inverter on the detectors' sense node 10 fins against the 6 of its mirror; it moves the fall detector's threshold from -0.07 to -3.0 ps at tt in the detector run that the model bench fits, and must fail duty_55 (the model bench at every corner; signoff sim runs of a patched copy on 2026-12-23 gave, as model figures, -1.93 points at tt, -1.29 at ss and -1.51 at ff, and relock counted past its limit at all three). Other make targets record figures outside CI: `make synth` (cells, flip-flops, clock gates and area of the mapped controller), `make flow` (the flow bench outside sign-off, in build/flow, about 18 minutes on two threads), `make layout-plot` (the picture of the routed controller from the last `make flow`), `make reset-test` (the Icarus reset test that the logic bench also runs), `make line-fit` (the fast-corner line law of the logic bench, about 11 minutes on two threads), `make fine-line-records` (the fine line records at tt, ss and ff, 146 CPU-minutes in the run of 2026-12-23 09:34, 23 minutes with RECORD_JOBS=7 and about 50 on the default three threads, 93 CPU-minutes of them in the 20 mismatch seeds), `make worst-seed-loop` (the transistor loop at tt with the worst seed of those records, 24 CPU-minutes in the run of 2026-12-23 10:06), `make detector-records` (the detector thresholds over three tile loads, about 14 CPU-minutes), `make crossings` (about 67 CPU-minutes in the runs of 2026-12-23 14:50), `make wire-loads` (about 80 CPU-minutes in the same runs) and `make steps`.

## 4 Tools

ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit, OpenVAF for the Verilog-A line of the model, Verilator for the controller under d_cosim, its unit test and the logic bench, Icarus Verilog for the reset test and the power bench's gate-level run, Yosys with the stock flow's ASAP7 Liberty for the cell count, OpenROAD-flow-scripts with OpenROAD and Yosys for the controller layout, KLayout's Python module for its picture, and Python 3.11 with numpy and pytest, and matplotlib for the plots of doc/plots and their test. The d_cosim shim that ngspice's vlnggen compiles selects port bits with a plain integer shift, which neither reaches bits above 31 nor compiles for Verilator's wide ports, so the build patches a copy under build/ with bit accessors for plain and wide ports (rtl/verilator_shim.patch; see the design note on d_cosim bits above 31). ngspice 45 fails on an XSPICE bridge of 200 ports or more, so each thermometer code has a dac_bridge of its own (design note on the bridge port limit).
