# lubin-edge

lubin-edge is a deskew DLL with double-edge synchronization for the tile clocks of a many-core accelerator, on ASAP7 FinFETs at 0.7 V, from 3.2 to 5.0 GHz. It delays the global reference so that the rising edge of the tile clock, taken at the 40 fF root of the tile's clock network, lands on the rising edge of the reference. A second loop moves the falling edge on its own, so the tile clock keeps the reference duty. The tile clock buffer sits inside the loop, so its insertion delay and pulse-width distortion are cancelled.

## 1 Block diagram

The analog blocks are hand-written SPICE subcircuits under circuits/, one block a file. The controller is synthesisable SystemVerilog under rtl/ and runs on the reference divided by 8.

```
 ref ──┬─► ref_select ──► coarse_line ──► fine_line ──► tile_buffer ──┬─► tile (40 fF)
       │       ▲ pol          ▲ coarse[18]    ▲ rise[7] fall[7]       │
       ├─► detector_clocks ─► rise sense_flop ◄┼──────────────────────┤
       │                   └► fall sense_flop ◄┼──────────────────────┘
       │      │ decision_shift: word_rise[8] word_fall[8]
       └─► tspc_div8 ─► ctl_clk ─► lubin_ctrl ┴─► tile_hold, lock, loss_of_lock, out_of_range
```

| Block | File | Function |
|---|---|---|
| ref_select | circuits/ref_select.sp | Glitch-free true or inverted reference. pol 0 takes the inverted path, which puts the tile clock in phase with the reference through the inverting buffer |
| coarse_unit, coarse_line | circuits/coarse_unit.sp, circuits/coarse_line.sp | 18 NAND-NAND units with thermometer control, each control retimed by a latch that is transparent while the unit input is low |
| fine_stage, fine_line | circuits/fine_stage.sp, circuits/fine_line.sp | 22 starved inverters, whose pull-ups and pull-downs are starved in turn by two 7-bit current DACs (rise and fall codes) with steered legs |
| tile_buffer | circuits/tile_buffer.sp | Tapered five-stage inverter chain into 40 fF |
| detector_clocks | circuits/detector_clocks.sp | Matched true and complement sampling clocks from ref, and a matched sense pair from the tile node |
| sense_flop | circuits/sense_flop.sp | StrongARM sense amplifier and SR latch, disabled at its tail |
| decision_shift | circuits/decision_shift.sp | 8-bit TSPC shift register at the reference rate and a word register on ctl_clk |
| tspc_div8 | circuits/tspc_div8.sp | Self-starting divide-by-8, retimed to the reference falling edge |
| lubin_edge | circuits/lubin_edge.sp | Analog top, included by the decks |
| lubin_ctrl | rtl/lubin_ctrl.sv and the modules beside it | Calibrating controller (search, step counts, tracking, hand-off, code table, DVFS reloads) with register port, under d_cosim in ngspice |

Every device carries junction geometry from circuits/junction.inc, and every local net carries a 0.15 fF wire load (1 fF on each coarse segment), scaled by cap_scale and wire_scale.

## 2 Results

The controller now calibrates itself. After reset it holds tile_hold, searches the coarse code in both select polarities, counts the coarse step in fine codes at each end of each fine code, tracks both edges, hands the coarse code on between units, and stores the codes of each DVFS point for a reload after freeze. Its register map is in the architecture document, section 3.

### 2.1 Closed loop on transistors

The loop bench runs the whole analog top on transistors, with the controller under d_cosim, at 5.0 GHz with a 45 % input for 320 reference cycles from preset codes 20 ps early, beside the behavioural loop from the same preset. Settling is counted from the first reference edge for the lock rows, and from the cycle at which the preset step lands for the model agreement. The transistor deck's TSPC divider starts at any of its phases, so the landing cycle is read from its code pins. Before the loop runs, the bench takes its own line table at the corner (nine fine codes at coarse 8, its two neighbours and one crossed setting) and the thresholds of the transistor detectors from a run in which the tile edge slides past the reference, and the model's detectors flip at those thresholds. The figures below come from the whole sign-off run of `.ci/run` on a clean clone of commit 68fa838 with an empty HOME (2026-12-22), schematic, with the model rows from the behavioural loop of the same runs.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_tt, lock: settling from cycle 0 (cycles) | at most 224 | 155 | 171 | 162 | schematic |
| skew (ps) | -4 to 4 | -0.21 | -1.98 | 0.84 | schematic |
| dither (ps peak to peak) | at most 4 | 1.28 | 1.94 | 0.77 | schematic |
| duty_45 (points) | -1.5 to 1.5 | 0.16 | 0.28 | -0.09 | schematic |
| model_agreement, settling from the step (%) | at most 20 | 34.9 (missed) | 18.4 | 8.1 | model against schematic |
| Step lands at cycle |  | 46 | 46 | 51 | schematic |
| Settling from the step (cycles) |  | 109 | 125 | 111 | schematic |
| Settling from the step in the model (cycles) |  | 71 | 102 | 120 | model |
| Mean skew in the model (ps) |  | 0.01 | -1.44 | 0.77 | model |
| Detector thresholds, rise / fall (ps) |  | 0.19 / -0.07 | -1.57 / -0.94 | 0.73 / 0.44 | schematic |
| Preset coarse, rise, fall | | 13, 77, 74 | 5, 66, 67 | 10, 72, 68 | bench |
| Line table and detector thresholds (s, wall) |  | 627 | 611 | 675 | bench |
| Transistor loop (s, wall) |  | 1,834 | 1,685 | 1,980 | bench |

The loop meets lock, skew, dither and duty_45 at every corner. Model agreement misses at tt, where the transistor loop's fall code takes one more four-step move than its rise code at the rise code's first reversal and the duty error stays at +2.75 points for eight cycles, which the model does not show. The four attempts on this row are recorded in runs/model_agreement.md. The lock transient is plotted in doc/plots/lock_transient.png and the line tables in doc/plots/fine_tuning.png, both made by tools/plots.py (the script behind `make plots`) from the loop bench runs of commit d50929d, which gave the same figures as this sign-off run.

### 2.2 Model bench

The model bench takes its own sparse line table, detector thresholds and fit at each corner and runs the behavioural loop (Verilog-A line cells, XSPICE detectors and divider, the controller under d_cosim). Lock from reset starts each DVFS sequence, which then relocks from stored codes, and each select polarity is forced in turn by an extra delay in the tile path. The figures come from the same sign-off run of commit 68fa838. All are model figures.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_time_3g2, lock from reset at 3.2 GHz (cycles) | at most 2,048 | 637 | 621 | 725 |
| lock_time_5g0, lock from reset at 5.0 GHz (cycles) | at most 2,048 | 669 | 621 | 621 |
| relock, worst of the six steps (cycles) | at most 256 | 189 (4.0 to 3.2 GHz) | 101 (4.0 to 3.2 GHz) | 109 (3.2 to 4.0 GHz) |
| Runt pulses over the DVFS runs |  | 0 | 0 | 0 |
| duty_55, worst of 3.2, 4.0, 5.0 GHz and both polarities (points) | -1.5 to 1.5 | -0.35 | 0.51 | -0.42 |
| fallback_lock, worse of 3.2 and 5.0 GHz (cycles) | at most 2,048 | 621 | 597 | 629 |
| CPU time (s) |  | 936 | 905 | 982 |

### 2.3 Controller

The logic bench closes the controller's loops around a behavioural line with the measured 1/I law (and, for the 2.5 GHz case, the law fitted to the fast-corner line table in benches/logic/line_ff.svh, made by `make line-fit`) and a detector with the real latency. In the sign-off run of commit 68fa838 it runs 35 cases (`python3 benches/logic.py`, 226 s): 34 pass, and case R1 next_transition_after_pin is a listed miss, so logic.failures = 0, logic.listed_misses = 1, logic.out_of_range_raised = 1, and the Icarus reset test gives logic.unknown_outputs = 0. That case sweeps 626 insertions on the fast-corner fit at 3.2 GHz with 8 ps of pulse-width distortion and reaches the search's next-transition path at 8 of them. Each ends in out_of_range, because at a hand-off each code moves by the count of the pinned end, so a wide spread between the codes leaves no room, and the search sent on flips back to the polarity of the first search. Both causes stand on the pending list. The cases one_way_run_under_limit and one_way_run_over_limit hold loss_of_lock to the sixteenth one-way move, and a copy of the controller that trips at eight moves failed both. The planted fault, a reload that flips pol before the fall code has reached the rise code, fails the DR5 case.

`make synth` maps the controller to 2,052 ASAP7 cells (slow-corner Liberty of the stock flow), against a budget of 800 in the plan. The 255 flip-flops with their hold muxes and the table's read ports take about 640 cells before any logic, so the budget cannot be met without a change of the plan.

### 2.4 Fine line

The fine line is the starved line with two current DACs whose idle legs are steered into a dummy diode. The DAC runs at three times the stack current, and the dummy diode has a third of the bias diode's fins, so that near mid code the idle leg drains sit at the bias voltage and a carry no longer dumps charge into the bias node (see the design note on the steered DAC at ss). The fine line records (`make fine-line-records`, doc/records/fine_line.md, run of 2026-12-22 on commit 46f8e03's circuits, schematic) give the figures below. The run exits non-zero, because at ss the tile clock collapses at rise codes 123 to 127 and fall code 127 with the other code held at 64.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest step, rise / fall (ps) | 1.08 / 1.09 | 1.24 / 1.31 | 0.90 / 0.90 |
| Smallest step, rise / fall (ps) | 0.28 / 0.28 | 0.25 / 0.14 | 0.23 / 0.21 |
| Negative steps | none | none | none |
| Worst edge error after a code step, first cycle (ps) | 1.53 | 1.88 | 1.22 |
| Worst edge error from the second cycle on (ps) | 1.90 | 2.40 | 1.25 |
| Worst step over 20 seeds of 15 mV DAC mismatch (ps) | -63.2 | -42.0 | -70.4 |

None of the fine line targets is met (step at most 1.0 ps and twice the smallest, one step of error after a code change, positive steps under mismatch), and the codes are not retimed at the line. They stand on the pending list as fine_line_repair. The static current of the fine line at tt is 194 uA (136 uW, operating point at code 64), above the plan's 80 uW. The analog top holds 1,134 BSIM-CMG instances.

### 2.5 Simulation cost

The whole `.ci/run` of commit 68fa838 took 45.8 minutes on eight cores and 189 CPU-minutes (user 187.7, system 1.3 minutes), which is over the project's aim of 150 and stands on the pending list. Each bench at each corner runs as its own job, so the jobs share the machine and their times are inflated. The loop bench prints wall times only. Its transistor loop runs 1,685 to 1,980 s on one thread at each corner, with nearly every time point at its 1 ps step limit, and its table and detector runs 611 to 675 s on up to four threads. The model bench used 905 to 982 CPU seconds a corner, of which its transistor table and detector runs took 576 to 646. The logic bench took 226 s, and the planted fault's rerun of it 36 s.

### 2.6 From the model to transistors

The loop was first closed on behavioural blocks and then moved to transistors block by block, at tt from one preset (pol 0, coarse 4, rise 10, fall 3), with the tracking-only controller that came before the calibrating one. The decks of every step are kept under benches/steps/ and are written and run by `make steps`. The figures below come from one run of `python3 tools/step_decks.py --run` on 2026-12-21 and were not taken again with the calibrating controller. Step 1 is the model, step 4 the schematic, and steps 2 and 3 mix the two.

| Step | Transistor blocks | Instances | Settling (cycles) | Skew (ps) | Dither (ps) | Duty (points) | Run time (s) |
|---|---|---|---|---|---|---|---|
| 1 | none (model) | 0 | 188 | 0.11 | 0.99 | -0.10 | 55 |
| 2 | select, lines, tile buffer | 612 | 237 | 0.97 | 3.79 | -0.02 | 655 |
| 3 | step 2 and detector clocks, sense flops | 682 | 213 | -0.94 | 1.88 | 0.33 | 717 |
| 4 | the whole analog top | 1,090 | 213 | -0.12 | 2.80 | -0.08 | 1,319 |

In steps 1 to 3 the detectors or the registers and divider are XSPICE blocks with explicit 1 ps or 0.5 ps delays.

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

The benches of the sign-off are loop and model (every corner) and logic (no corner), and the planted fault logic_early_pol_flip reruns the logic bench on a patched copy. Other make targets record figures outside CI: `make synth` (cell count of the controller), `make reset-test` (the Icarus reset test that the logic bench also runs), `make line-fit` (the fast-corner line law of the logic bench, about 11 minutes on two threads), `make fine-line-records` (the fine line records at tt, ss and ff, about 34 CPU-minutes on three threads) and `make steps`.

## 4 Tools

ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit, OpenVAF for the Verilog-A line of the model, Verilator for the controller under d_cosim, its unit test and the logic bench, Icarus Verilog for the reset test, Yosys with the stock flow's ASAP7 Liberty for the cell count, and Python 3.11 with numpy and pytest. The d_cosim shim that ngspice's vlnggen compiles selects port bits with a plain integer shift, so the build compiles a copy with a 64-bit shift under build/ (see the design note on d_cosim bits above 31).
