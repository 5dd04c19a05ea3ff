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
| fine_stage, fine_line | circuits/fine_stage.sp, circuits/fine_line.sp | 22 starved inverters, whose pull-ups and pull-downs are starved in turn by two 7-bit current DACs (rise and fall codes) |
| tile_buffer | circuits/tile_buffer.sp | Tapered five-stage inverter chain into 40 fF |
| detector_clocks | circuits/detector_clocks.sp | Matched true and complement sampling clocks from ref, and a matched sense pair from the tile node |
| sense_flop | circuits/sense_flop.sp | StrongARM sense amplifier and SR latch, disabled at its tail |
| decision_shift | circuits/decision_shift.sp | 8-bit TSPC shift register at the reference rate and a word register on ctl_clk |
| tspc_div8 | circuits/tspc_div8.sp | Self-starting divide-by-8, retimed to the reference falling edge |
| lubin_edge | circuits/lubin_edge.sp | Analog top, included by the decks |
| lubin_ctrl | rtl/lubin_ctrl.sv, rtl/lubin_gear.sv | Tracking controller with register port, under d_cosim in ngspice |

Every device carries junction geometry from circuits/junction.inc, and every local net carries a 0.15 fF wire load (1 fF on each coarse segment), scaled by cap_scale and wire_scale.

## 2 Results

The first closed loop runs on transistors at all three corners. Every figure below comes from the loop bench of one whole sign-off run (`signoff run signoff/lubin_edge.toml -j 8`, started by `.ci/run` on a clean clone of commit 1bff76f, 2026-12-21, and repeated with the same figures at commit 7cac295). The loop run is the schematic (transistors, with the controller under d_cosim) at 5.0 GHz with a 45 % input, from codes preset 20 ps early, for 320 reference cycles. The model column is the behavioural loop from the same preset in the same bench. Skew, dither and duty are taken over the last 96 cycles.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_tt, lock: settling (cycles) | at most 224 | 213 | 222 | 226 (missed) | schematic |
| skew (ps) | -4 to 4 | -0.12 | -1.98 | 0.95 | schematic |
| dither (ps peak to peak) | at most 4 | 2.80 | 1.68 | 3.51 | schematic |
| duty_45 (points) | -1.5 to 1.5 | -0.08 | 0.41 | -0.41 | schematic |
| model_agreement (%) | at most 20 | 11.7 | 18.5 | 19.5 | model against schematic |
| Settling in the model (cycles) | | 188 | 181 | 182 | model |
| Skew at the first measured cycle (ps) | | -20.1 | -20.5 | -20.1 | schematic |

Cycles are counted from the first reference edge. The preset codes land in the controller's start-up wait, and the figures are taken from cycle 52, two controller cycles later, because the preset jumps the coarse code by several units at once. The settling at ff misses its row by two cycles and is on the pending list. Short steps of the fine line near code 0 (0.16 ps at ff in the fine line testbench, schematic) slow the four-step acquisition, and single-cycle skew spikes of 3 to 7 ps appear where a code move crosses a boundary at which many fine-code bits switch together (31 to 32, 63 to 64), which is the fine-bit skew case of the design review. The other rows of the specification have no bench yet and stand in signoff/pending.

![Lock transient](doc/plots/lock_transient.png)

The open-loop delay of the analog top at coarse code 8 (schematic), measured at the start of the same runs, is plotted below. The fine span is 70 ps at tt, 72 ps at ss and 56 ps at ff, and the coarse step is 18.4 ps, 27.1 ps and 12.9 ps.

![Fine tuning](doc/plots/fine_tuning.png)

### 2.1 Simulation cost

The transistor loop deck holds 1,090 BSIM-CMG instances (printed by the bench as `instances`). Each corner of the loop bench is one sign-off job, and each ngspice run uses one thread. The times below are from the same run, with the three corners running side by side on eight cores.

| Part of the loop bench | tt | ss | ff |
|---|---|---|---|
| Sparse line table, 7 settings, three runs at a time (s) | 122 | 115 | 133 |
| Behavioural loop, 320 cycles (s) | 51 | 55 | 53 |
| Transistor loop, 320 cycles (s) | 1,283 | 1,218 | 1,459 |
| Whole bench (minutes, model beside the transistor run) | 23.4 | 22.2 | 26.5 |

The whole `.ci/run` took 27 minutes. The transistor loop at ff takes longer than 25 minutes on its own because the fast corner needs more time points at the 1 ps step limit.

### 2.2 From the model to transistors

The loop was first closed on behavioural blocks and then moved to transistors block by block, at tt from one preset (pol 0, coarse 4, rise 10, fall 3). The decks of every step are kept under benches/steps/ and are written and run by `make steps`. The figures below come from one run of `python3 tools/step_decks.py --run` on 2026-12-21, two decks at a time on one thread each. Step 1 is the model, step 4 the schematic, and steps 2 and 3 mix the two.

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

The tests (measurements, line fit and model deck, controller under Verilator) run with:

```
make test
```

`.ci/run` installs what it uses, runs both, and prints signoff/pending.

## 4 Tools

ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit, OpenVAF for the Verilog-A line of the model, Verilator for the controller under d_cosim and its unit test, Yosys, and Python 3.11 with numpy and pytest. The d_cosim shim that ngspice's vlnggen compiles selects port bits with a plain integer shift, so the build compiles a copy with a 64-bit shift under build/ (see the design note on d_cosim bits above 31).
