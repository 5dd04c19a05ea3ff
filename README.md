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

@RESULTS@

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

ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit, OpenVAF for the Verilog-A line of the model, Verilator for the controller under d_cosim and its unit test, Yosys, and Python 3.11 with numpy and pytest. The d_cosim shim that ngspice's vlnggen compiles selects port bits with a plain integer shift, so the build compiles a copy with a 64-bit shift under build/ (doc/notes/cosim-wide-vectors.md).
