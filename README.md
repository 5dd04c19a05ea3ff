# lubin-edge

lubin-edge is a deskew DLL with double-edge synchronization for the tile clocks of a many-core accelerator, on ASAP7 FinFETs at 0.7 V, from 3.2 to 5.0 GHz. It delays the global reference so that the rising edge of the tile clock, taken at the 40 fF root of the tile's clock network, lands on the rising edge of the reference, and a second loop moves the falling edge on its own, so the tile clock keeps the reference duty. The tile clock buffer sits inside the loop, which cancels its insertion delay and pulse-width distortion.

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
| detector_clocks | circuits/detector_clocks.sp | Matched true and complement sampling clocks from ref, and a matched sense pair from the tile node. The devices that carry most of the offset variance are built as parallel instances |
| sense_flop | circuits/sense_flop.sp | StrongARM sense amplifier and SR latch, disabled at its tail, with its tail, input and regenerative devices as two parallel instances |
| decision_shift | circuits/decision_shift.sp | 8-bit TSPC shift register at the reference rate and a word register on ctl_clk |
| tspc_div8 | circuits/tspc_div8.sp | Self-starting divide-by-8, retimed to the reference falling edge |
| lubin_edge | circuits/lubin_edge.sp | Analog top, included by the decks |
| lubin_ctrl | rtl/lubin_ctrl.sv and the modules beside it | Calibrating controller (search, step counts, tracking, hand-off, code table, DVFS reloads) with register port, under d_cosim in ngspice. The fine codes are kept in binary and leave as thermometer codes from output registers that load when a code changes. The registers that load rarely sit behind clock gates (rtl/lubin_clock_gate.sv, the kit's ICG cell in synthesis) |

## 2 Results

The table below gives every row of the specification, and the project's own rows (the 2.5 GHz out-of-range flag at the path's own insertion, and handoff_error), with its worst figure over the corners that the row holds. Every figure comes from the whole `.ci/run` of commit 4f5ab48 on a clean clone (2026-12-25). A source of schematic means a transistor bench of the blocks as SPICE, model means the behavioural loop fitted to transistor tables of the same corner, and estimate means a figure computed from simulated ones. The logic rows simulate the RTL, and the flow rows judge the routed layout of the synthesised RTL at the slow and fast Liberty corners. The figures at each corner, the benches and their runs are in the lubin-edge datasheet.

| Row | What it measures | Limit | Worst | Corner | Source | Run | State |
|---|---|---|---|---|---|---|---|
| lock_range_3g2 | spare coarse steps at each end once 55 % of the 3.2 GHz period is covered | at least 1 coarse step | 1 | ff | schematic | whole .ci/run of 4f5ab48 | met |
| lock_range_5g0 | the same at 5.0 GHz | at least 1 coarse step | 4 | ff | schematic | whole .ci/run of 4f5ab48 | met |
| fine_overlap | fine span of the rise and of the fall code beyond the largest coarse step | at least 2 fine steps | 90 | ss | schematic | whole .ci/run of 4f5ab48 | met |
| duty_capture_low | lowest input duty that the fall code restores | at most 45 % | 41.44 % | ff | schematic, from the swept code law | whole .ci/run of 4f5ab48 | met |
| duty_capture_high | highest input duty that the fall code restores | at least 55 % | 57.22 % | ff | schematic, from the swept code law | whole .ci/run of 4f5ab48 | met |
| glitch_free | runt tile-clock phases during select changes, coarse steps, reloads and mode changes | 0 pulses | 0 | every corner | schematic | whole .ci/run of 4f5ab48 | met |
| lock_tt | cycle after which skew and duty stay in their bands, typical corner | at most 224 reference cycles | 164 | tt | schematic | whole .ci/run of 4f5ab48 | met |
| lock | the same at every corner | at most 224 reference cycles | 164 | tt | schematic | whole .ci/run of 4f5ab48 | met |
| skew | mean rising skew at the tile load over the last 96 cycles | -4 to 4 ps | 1.476 ps | ff | schematic | whole .ci/run of 4f5ab48 | met |
| dither | peak-to-peak edge wander, worse of both edges | at most 4 ps | 0.968 ps | ss | schematic | whole .ci/run of 4f5ab48 | met |
| duty_45 | tile duty minus reference duty for a 45 % input | -1.5 to 1.5 points | 0.381 | ss | schematic | whole .ci/run of 4f5ab48 | met |
| model_agreement | model against transistors on skew settling after a 20 ps phase step | at most 20 % | 9.20 % | ff | model against schematic | whole .ci/run of 4f5ab48 | met |
| fall_offset | falling-edge detector offset, absolute mean plus three sigma | at most 3 ps | 2.776 ps | ss | schematic, untrimmed | whole .ci/run of 4f5ab48 | met |
| rise_offset | rising-edge detector offset, absolute mean plus three sigma | at most 3 ps (stretch) | 3.026 ps | ss | schematic, untrimmed | whole .ci/run of 4f5ab48 | missed by 0.03 ps (a stretch row gates nothing and takes no pending entry) |
| lock_time_3g2 | lock from reset at 3.2 GHz | at most 2,048 reference cycles | 1,035 | tt | model | whole .ci/run of 4f5ab48 | met |
| lock_time_5g0 | lock from reset at 5.0 GHz | at most 2,048 reference cycles | 1,011 | tt | model | whole .ci/run of 4f5ab48 | met |
| relock | worst relock from the stored codes over every step among 3.2, 4.0 and 5.0 GHz | at most 256 reference cycles | 109 | tt and ff | model | whole .ci/run of 4f5ab48 | met |
| duty_55 | tile duty minus reference duty for a 55 % input, worst of 3.2, 4.0 and 5.0 GHz | -1.5 to 1.5 points | 0.6335 | ss | model | whole .ci/run of 4f5ab48 | met |
| fallback_lock | lock from reset in the fallback mode, worse of 3.2 and 5.0 GHz | at most 2,048 reference cycles | 627 | tt | model, mode read back as 1 | whole .ci/run of 4f5ab48 | met |
| power | total power at 5.0 GHz, tile load and controller included | at most 1.5 mW | 0.9808 mW | tt | schematic, controller on the kit's cells | whole .ci/run of 4f5ab48 | met |
| power_ratio | double-edge over fallback power | at most 1.15 (stretch) | 1.0812 | tt | schematic, controller on the kit's cells | whole .ci/run of 4f5ab48 | met |
| random_jitter | random jitter at 5.0 GHz of the lines and the tile buffer | at most 0.8 ps rms (stretch) | 0.6371 ps rms | ss | estimate from .noise and the edge slopes of the schematic | whole .ci/run of 4f5ab48 | met |
| logic_bench | failures of the self-checking controller bench | 0 failures | 0 | none | RTL | whole .ci/run of 4f5ab48 | met |
| logic_out_of_range | out-of-range flag with a 2.5 GHz reference and the fast-corner line model | flag raised (at least 1) | 1 | none | RTL | whole .ci/run of 4f5ab48 | met |
| logic_reset | outputs that are unknown after reset in Icarus | 0 outputs | 0 | none | RTL | whole .ci/run of 4f5ab48 | met |
| flow_routing | detailed-route violations of the controller | 0 violations | 0 | slow and fast Liberty | routed layout of the synthesised RTL | whole .ci/run of 4f5ab48 | met |
| flow_setup | worst setup slack with a 5 % derate | at least 0 ps | 36.2 ps | slow and fast Liberty | routed layout of the synthesised RTL | whole .ci/run of 4f5ab48 | met |
| flow_hold | worst hold slack with a 5 % derate | at least 0 ps | 11.9 ps | slow and fast Liberty | routed layout of the synthesised RTL | whole .ci/run of 4f5ab48 | met |
| out_of_range_2g5_own_45 (project) | out-of-range flag at 2.5 GHz and 45 % input, fast-corner line law at the path's own insertion and at it moved by -10 to +10 ps | flag raised (at least 1) | 1 | none | RTL | whole .ci/run of 4f5ab48 | met |
| out_of_range_2g5_own_50 (project) | out-of-range flag at 2.5 GHz and 50 % input, fast-corner line law at the path's own insertion and at it moved by -10 to +10 ps | flag raised (at least 1) | 1 | none | RTL | whole .ci/run of 4f5ab48 | met |
| out_of_range_2g5_own_55 (project) | out-of-range flag at 2.5 GHz and 55 % input, fast-corner line law at the path's own insertion and at it moved by -10 to +10 ps | flag raised (at least 1) | 1 | none | RTL | whole .ci/run of 4f5ab48 | met |
| handoff_error (project) | largest edge error around a coarse hand-off | at most 2 fine steps | 41.69 fine steps | ss | schematic | whole .ci/run of 4f5ab48 | missed, pending |

fallback_lock was measured in the double-edge mode before the runs of 2026-12-24, because the model bench wrote the fallback mode while the controller's reset synchronizer still held its registers and the write was lost. The bench now writes after the release and reads mode, ready and write_refused back in every segment, so the row is measured in the fallback mode, in which every fallback segment read mode 1.

Sign-off's own table marks the model rows as met on the schematic, because the model bench is given the schematic netlist for its line table. They are model figures, as the table above gives them.

## 3 Sign-off

The project needs the `signoff` command, which judges every row of the specification at the typical, slow and fast corners. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met yet, and parts not built yet, are listed in signoff/pending, which CI prints after each run. The whole `.ci/run` of commit 4f5ab48 ended SIGNOFF OPEN, with every failure on the pending list and all four planted faults caught, in 74.0 minutes on eight cores.

The main job builds everything and runs the whole sign-off:

```
make signoff
```

The tests (measurements, deck text, line fit and model, controller under Verilator, logic-bench parsing) run with:

```
make test
```

`.ci/run` installs what it uses, runs both, and prints signoff/pending. The planted faults, the make targets that record figures outside CI and the time of each bench are given in the lubin-edge datasheet, section 13.

## 4 Tools

ngspice 45 with the kit's BSIM-CMG OSDI model, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts, KLayout's Python module, and Python 3.11 with numpy, pytest and matplotlib. The build patches a copy of ngspice's d_cosim shim under build/ (rtl/verilator_shim.patch), because the shim selects port bits with a plain integer shift, which neither reaches bits above 31 nor compiles for Verilator's wide ports (design note on d_cosim bits above 31). ngspice 45 fails on an XSPICE bridge of 200 ports or more, so each thermometer code has a dac_bridge of its own (design note on the bridge port limit).
