.. -----------------------------------------------------------------------------
.. datasheet.rst   datasheet of the lubin-edge deskew DLL
.. -----------------------------------------------------------------------------

======================
lubin-edge datasheet
======================

1 Description
=============

lubin-edge is a deskew DLL with double-edge synchronization for one tile clock
of a many-core accelerator, on the ASAP7 FinFET kit at 0.7 V, from 3.2 to
5.0 GHz. It delays the global reference so that the rising edge of the tile
clock, taken at the 40 fF root of the tile's clock network, lands on the rising
edge of the reference. A second loop moves the falling edge with its own code,
so the tile clock keeps the reference duty for inputs of 45 to 55 %. The tile
clock buffer is placed inside the loop, so its insertion delay and pulse-width
distortion are cancelled. The path is a glitch-free true or inverted select, a
coarse line of 18 NAND-NAND units and a fine line of 16 digitally starved
inverters whose pull-up and pull-down legs take separate 7-bit codes, each sent
as 127 thermometer lines. Two sense-amplifier flops compare the tile edges with
the reference, and the synthesised controller runs on the reference divided
by 8. In the fallback mode the falling detector is off and the fall code
follows the rise code. The design is pre-layout on the kit's predictive models, and no
analog block is drawn.

The controller calibrates the line itself. After reset it holds tile_hold and
searches the coarse code in both select polarities. It then counts the coarse
step in fine codes at each end of each fine code, tracks both edges, hands the
coarse code on between units, and stores the codes of each DVFS point for a
reload after freeze.

The analog top (circuits/lubin_edge.sp) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 60

   * - Port
     - Dir
     - Width
     - Function
   * - ref
     - in
     - 1
     - Global reference, 3.2 to 5.0 GHz
   * - tile
     - out
     - 1
     - Tile clock, into the root of the tile's clock network (40 fF)
   * - pol
     - in
     - 1
     - Select. 0 takes the inverted reference, which puts the tile clock in
       phase with the reference through the inverting buffer
   * - fall_en
     - in
     - 1
     - Tail enable of the falling detector, from fall_enable
   * - ctl_clk
     - out
     - 1
     - Reference divided by 8, the controller clock
   * - coarse0 to coarse17
     - in
     - 18
     - Coarse code, thermometer
   * - rise_t0 to rise_t126
     - in
     - 127
     - Rise code, thermometer. Line k switches one leg of fine stage k mod 16
   * - fall_t0 to fall_t126
     - in
     - 127
     - Fall code, thermometer, on the other side of each stage
   * - word_rise0 to word_rise7
     - out
     - 8
     - Rising detector decisions of the last eight reference cycles (1 is
       early), newest in bit 7, registered on ctl_clk
   * - word_fall0 to word_fall7
     - out
     - 8
     - Falling detector decisions, as word_rise
   * - vdd, vss
     - supply
     - 1
     - 0.7 V supply and ground

The controller lubin_ctrl (rtl/lubin_ctrl.sv) has the ports below. Its
register map is given in the lubin-edge architecture document, section 3.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 60

   * - Port
     - Dir
     - Width
     - Function
   * - ctl_clk
     - in
     - 1
     - Controller clock from tspc_div8
   * - rst_n
     - in
     - 1
     - Reset, asserted low, released through a two-flop synchronizer
   * - word_rise, word_fall
     - in
     - 8 each
     - Decision words from the analog top
   * - dvfs_point
     - in
     - 2
     - DVFS point of the tile, one code table entry each
   * - freeze
     - in
     - 1
     - Raised by the tile's DVFS controller before a frequency change and
       released once the new reference and dvfs_point are stable
   * - reg_write, reg_addr, reg_wdata
     - in
     - 1, 4, 16
     - Register write port on ctl_clk
   * - reg_rdata
     - out
     - 16
     - Register read data, combinational from reg_addr
   * - pol, coarse
     - out
     - 1, 18
     - Select and coarse thermometer code to the analog top
   * - rise, fall
     - out
     - 7 each
     - Fine codes in use, binary
   * - rise_t, fall_t
     - out
     - 127 each
     - Fine codes as thermometer lines from output registers
   * - fall_enable
     - out
     - 1
     - Low in the fallback mode
   * - tile_hold
     - out
     - 1
     - Asserted from reset or restart until the first lock after a search,
       while the tile clock can move by more than one coarse unit
   * - lock
     - out
     - 1
     - Both codes have settled, or the rise code alone in the fallback mode
   * - loss_of_lock
     - out
     - 1
     - Set at the 16th one-way move since the last reversal while locked, held
       until cleared
   * - out_of_range
     - out
     - 1
     - No lock point in the inner span of either polarity; in the double-edge
       mode, also a reference phase longer than 13 coarse steps (section
       3.7); or a locked code held at an end with no coarse move left

The bits of the CONTROL and STATUS registers are given below. The other
registers hold the codes, the step counts and the code table as the
architecture document lists them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Register
     - Bits
     - Contents
   * - CONTROL (0)
     - 0
     - mode, 0 for double-edge and 1 for fallback
   * - 
     - 1, 2
     - restart, clear loss_of_lock (write only)
   * - 
     - 3
     - clear write_refused (write only)
   * - STATUS (1)
     - 0 to 4
     - lock, loss_of_lock, out_of_range, tile_hold, freeze after its
       synchronizer
   * - 
     - 5 to 8
     - sequencer state (0 wait, 1 track, 2 search, 3 step count, 4 reload,
       5 halt)
   * - 
     - 9, 10
     - present DVFS point
   * - 
     - 11
     - ready, set once the reset synchronizer has released the registers
   * - 
     - 12
     - write_refused, set by a write while the registers were held in reset,
       cleared by rst_n or by CONTROL bit 3

The reset synchronizer releases the registers on the second ctl_clk edge after
rst_n rises, and a write at or before that edge cannot land. Such a write is
refused and flagged in write_refused rather than lost without a trace, and the
master should wait for ready before its first write. A write while rst_n
itself is low is not flagged. A preset of the codes (CODE_COARSE or CODE_FINE)
takes the present DVFS point, so a preset written right after a freeze release
replaces the reload of the new point and is not discarded by it.

The code pins settle some time after ctl_clk, and the controller's vote allows
for it. The table below gives the latest and earliest arrival of each group of
line pins after ctl_clk at the controller's clock port, with the 5 % derate,
from the routed controller at the three Liberty corners (flow bench of run
C27). The data checks of
the flow's constraints hold every coarse pin within one reference period
(200 ps) of every fine pin, and the bench fails on a wider spread.

==============================  ===============  ===============  ===============
Line pins (ps after ctl_clk)    ss               tt               ff
==============================  ===============  ===============  ===============
coarse                          236.6 to 282.7   171.3 to 202.6   132.3 to 157.5
rise_t                          240.8 to 306.1   172.6 to 214.0   134.1 to 165.0
fall_t                          243.5 to 310.9   176.3 to 220.3   134.6 to 167.5
pol                             269.6 to 324.7   192.1 to 229.1   147.0 to 173.4
Coarse to fine skew             88.1             57.8             41.0
==============================  ===============  ===============  ===============

The loop and model decks give each group its latest arrival at their corner,
and the logic bench gives every code the latest group of one corner (section
3.7). A decision word is taken at one ctl_clk edge and votes at the next, so the
first word taken after a code's move starts with decisions on edges that left
the reference before the new code reached the line. With the line's delay of
up to three reference periods and 324.7 ps of latency at ss, up to six of its
eight decisions are stale. The vote of that word therefore counts only its two
newest decisions (bits 6 and 7), with no move on a tie, so a stale majority
cannot repeat the move. The word taken at the move's own edge, all of whose
decisions are stale, still votes in the four-step and one-step gears, which
keeps the four-step rate, and is skipped in the half-rate gear.

2 Operating conditions
======================

Every figure of this datasheet is given at the three corners below, unless a
row names fewer. The passives (ideal capacitors and resistors, the wire loads
and the tile load among them) are scaled by cap_scale and res_scale.

==================  =======  ==========  ===========  ======================
Corner              Process  Supply (V)  Temperature  cap_scale, res_scale
==================  =======  ==========  ===========  ======================
tt_0p700v_25c       tt       0.700       25 C         1.0
ss_0p665v_125c      ss       0.665       125 C        1.2
ff_0p735v_m40c      ff       0.735       -40 C        0.8
==================  =======  ==========  ===========  ======================

The conditions under which the benches run the IP are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Condition
     - Value
   * - Reference frequency
     - 3.2 to 5.0 GHz, controller clock 400 to 625 MHz
   * - Reference duty
     - 45 to 55 %
   * - Reference source
     - 200 ohm with 15 ps edges
   * - Tile load
     - 40 fF times cap_scale
   * - Wire loads
     - 0.15 fF on every local net and 1 fF on each coarse segment, times
       cap_scale and wire_scale
   * - Junctions
     - Junction geometry on every device (circuits/junction.inc)
   * - Mismatch
     - Threshold offset of 15 mV sigma on every device, untrimmed
   * - Crossings run outside sign-off
     - ss at -40 C, ff at 0.665 V and 125 C, and each process with the
       passives of the other (section 9)

3 Performance
=============

The figures of this section come from the runs below. A source of schematic
means a transistor bench of the blocks as SPICE, model means the behavioural
loop (Verilog-A lines fitted to transistor tables of the same corner, Verilog-A
detector samplers, an XSPICE divider, the controller under d_cosim), and
estimate means a figure computed from simulated ones. Runs before runs S24 and
C24 had XSPICE detectors in place of the samplers (section 3.5).

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What ran
     - When, and on what
   * - CI
     - The whole ``.ci/run`` on a clean clone, which signs off every row at tt,
       ss and ff with the loop, line, model and mismatch benches, and runs the
       power, flow and logic benches once. It ended SIGNOFF OPEN with every
       failure on the pending list. The figures are those of its sign-off
       table, its values and report, and each bench's log.
     - 2026-12-24, commit 9095eea
   * - FR
     - Fine line records (``make fine-line-records``)
     - 2026-12-23 09:34, circuits of commit d231313
   * - DT
     - Detector threshold records over three tile loads
       (``make detector-records``)
     - 2026-12-22, circuits of commit e6e6dcc
   * - WL
     - Doubled wire loads at ss (``make wire-loads``)
     - 2026-12-23 14:50, commit c0910d3
   * - XR
     - Crossings (``make crossings``)
     - 2026-12-23 14:50, commit c0910d3
   * - JB
     - The whole ``.ci/run`` of commit 4bffd35 on a clean clone, the first
       with the jitter bench. Its other figures are those of run CI.
     - 2026-12-24, commit 4bffd35
   * - AE
     - Area estimate (tools/area.py) on the circuits of run CI and the flow
       bench folder of run CI. Section 6 keeps its analog figures.
     - Circuit checksums equal to those of runs CI, WL and XR
   * - C8
     - The whole ``.ci/run`` of commit 849aeda on a clean clone. Its loop,
       model and line figures are those of run CI.
     - 2026-12-23, commit 849aeda
   * - FL
     - The flow bench under ``signoff sim``, on two threads, on the earlier
       controller. The layout plot of section 11 comes from it.
     - 2026-12-23, committed RTL and constraints
   * - WS
     - The transistor loop at tt with the worst seed of run FR
       (``make worst-seed-loop``)
     - 2026-12-23 10:06, commit 0701377
   * - ST
     - The steps from the model to transistors (``make steps``)
     - 2026-12-21, current-starved fine line
   * - S24
     - The signoff sim runs of 2026-12-24. Each bench ran alone with
       ``signoff sim`` at each corner, on the controller with the
       refused-write flag, the preset at the present DVFS point and the
       stale-decision vote. The loop bench's model still had its earlier
       detectors, so none of its model figures is given.
     - 2026-12-24. Logic and loop on the design of commit ae0fcca (the same
       controller, decks and code latency), model on commit ae0fcca with the
       detector samplers, power on commit 7c348af, flow on the controller of
       commit 259a209
   * - C24
     - The whole ``.ci/run`` of commit b13d364 on a clean clone with an empty
       HOME, the first on the current controller, decks and model. It ended
       SIGNOFF OPEN with every failure on the pending list. Its loop, model,
       power, flow and logic figures equal those of runs S24, and its line,
       mismatch and jitter figures those of runs CI and JB.
     - 2026-12-24, commit b13d364
   * - C25
     - The whole ``.ci/run`` of commit 07edf36 on a clean clone with an empty
       HOME, the first with the coarse sweep, the detectors' parallel
       instances, the scanning search and the routed latency of that
       controller in the decks. It ended SIGNOFF OPEN with every failure on
       the pending list. The whole run of commit c6c8aa3 before it, with the
       earlier latency, gave the same settling, peaks, model_agreement,
       mismatch and line figures.
     - 2026-12-25, commit 07edf36
   * - C26
     - The whole ``.ci/run`` of commit 1d98e9c on a clean clone with an empty
       HOME, the first with the search that widens from the middle of the
       line, hand-offs over coarse codes 0 to 17, the logic bench's laws
       refitted on the thermometer fine line and the routed latency of that
       controller in the decks. It ended SIGNOFF OPEN with every failure on
       the pending list. Its line, mismatch and jitter figures equal those of
       run C25.
     - 2026-12-25, commit 1d98e9c
   * - C27
     - The whole ``.ci/run`` of commit 4f5ab48 on a clean clone with an empty
       HOME, the first with the period check of the double-edge search, the
       logic bench's 2.5 GHz cases at the path's own insertion and the routed
       latency of that controller in the decks. It ended SIGNOFF OPEN with
       every failure on the pending list. Its line, mismatch and jitter
       figures equal those of run C26.
     - 2026-12-25, commit 4f5ab48
   * - OI
     - A copy of the logic testbench in which the 2.5 GHz case at 45, 50 and
       55 % input over insertions 5 ps apart across the period, on the ff
       fit, takes the place of the cases; run outside sign-off and not
       committed.
     - 2026-12-25, RTL and code latency of commit 4f5ab48

The sign-off table of run C27 marks the model bench's rows as met on the
schematic, the netlist that the bench was given. Those figures come from the
behavioural loop, and they are given below as model figures.

3.1 Double-edge mode
--------------------

The table below gives every row of the specification in the double-edge mode,
with the project's own rows at its end. A blank cell marks a
corner that the row does not hold. Every figure comes from run C27.

.. list-table::
   :header-rows: 1
   :widths: 20 15 11 11 11 32

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - lock_range_3g2
     - at least 1 coarse step
     - 3
     - 5
     - 1
     - schematic, line bench, run C27
   * - lock_range_5g0
     - at least 1 coarse step
     - 5
     - 6
     - 4
     - schematic, line bench, run C27
   * - fine_overlap
     - at least 2 fine steps
     - 96
     - 90
     - 98
     - schematic, line bench, run C27
   * - duty_capture_low
     - at most 45 %
     - 39.82
     - 37.00
     - 41.44
     - schematic, line bench, from the swept code law, run C27
   * - duty_capture_high
     - at least 55 %
     - 58.41
     - 60.35
     - 57.22
     - schematic, line bench, from the swept code law, run C27
   * - glitch_free
     - 0 runt pulses
     - 0
     - 0
     - 0
     - schematic, line bench, run C27
   * - lock_tt
     - at most 224 cycles
     - 164
     -
     -
     - schematic, loop bench, run C27
   * - lock
     - at most 224 cycles
     - 164
     - 133
     - 154
     - schematic, loop bench, run C27
   * - skew
     - -4 to 4 ps
     - 0.948
     - -0.849
     - 1.476
     - schematic, loop bench, run C27
   * - dither
     - at most 4 ps peak to peak
     - 0.654
     - 0.968
     - 0.635
     - schematic, loop bench, run C27
   * - duty_45
     - -1.5 to 1.5 points
     - 0.069
     - 0.381
     - 0.180
     - schematic, loop bench, run C27
   * - model_agreement
     - at most 20 %
     - 0.00
     - 0.00
     - 9.20
     - model against schematic, loop bench, run C27
   * - fall_offset
     - at most 3 ps
     - 2.075
     - 2.776
     - 2.461
     - schematic, mismatch bench, 40 seeds, run C27
   * - rise_offset (stretch)
     - at most 3 ps
     - 2.300
     - 3.026 (missed)
     - 2.378
     - schematic, mismatch bench, 40 seeds, run C27
   * - lock_time_3g2
     - at most 2,048 cycles
     - 1,035
     - 987
     - 987
     - model, model bench, run C27
   * - lock_time_5g0
     - at most 2,048 cycles
     - 1,011
     - 907
     - 939
     - model, model bench, run C27
   * - relock
     - at most 256 cycles
     - 109
     - 101
     - 109
     - model, model bench, run C27
   * - duty_55
     - -1.5 to 1.5 points
     - 0.1759
     - 0.6335
     - 0.1534
     - model, model bench, run C27
   * - fallback_lock
     - at most 2,048 cycles
     - 627
     - 571
     - 555
     - model, model bench, run C27, a fallback row measured in the fallback
       mode (section 3.2)
   * - power
     - at most 1.5 mW
     - 0.9808
     -
     -
     - schematic, power bench, controller on kit cells, run C27
   * - power_ratio (stretch)
     - at most 1.15
     - 1.0812
     -
     -
     - schematic, power bench, run C27
   * - random_jitter (stretch)
     - at most 0.8 ps rms
     - 0.460
     - 0.637
     - 0.226
     - estimate from .noise and the edge slopes of the schematic, jitter
       bench, run C27 (section 3.3)
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - RTL, logic bench, 47 cases with no listed miss, run C27
   * - logic_out_of_range
     - flag raised
     - 1
     -
     -
     - RTL, logic bench at 2.5 GHz with the ff line law: 45, 50 and 55 %
       input at the path's own insertion (1.60 ps on the fit) and at it
       moved by -10 to +10 ps, and 55 % input at 0.5 ps, run C27
       (section 3.7)
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - RTL, Icarus reset test, run C27
   * - flow_routing
     - 0 violations
     - 0
     -
     -
     - routed controller, stock OpenROAD flow, run C27
   * - flow_setup
     - at least 0 ps
     - 36.2
     -
     -
     - routed controller, slow and fast Liberty, 5 % derate, run C27
   * - flow_hold
     - at least 0 ps
     - 11.9
     -
     -
     - routed controller, slow and fast Liberty, 5 % derate, run C27
   * - out_of_range_2g5_own_45, _50, _55 (project)
     - flag raised at each
     - 1, 1, 1
     -
     -
     - RTL, logic bench at 2.5 GHz with the ff line law at the path's own
       insertion and at it moved by -10 to +10 ps, run C27 (section 3.7)
   * - handoff_error (project)
     - at most 2 fine steps
     - 38.75 (missed)
     - 41.69 (missed)
     - 37.28 (missed)
     - schematic, line bench, run C27 (section 5)

Two rows missed in run C27, the stretch row rise_offset and the project's own
row handoff_error. rise_offset misses at ss by 0.03 ps (section 4), and
handoff_error misses at every corner (section 5). The duty capture rows rest on
the code law of the fine sweep, because the transistor spot runs at the capture
limits leave the tile duty up to 1.47, 1.96 and 1.72 points (tt, ss, ff) from
the input duty.

3.2 Fallback mode
-----------------

The table below gives the same rows in the fallback mode. The fallback figures
come from the model bench of run C27, which locks from reset at 3.2 and then
at 5.0 GHz with a 50 % input and the mode written to 1, and from the power
bench of run C27. Where a row has no fallback measurement, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 47

   * - Row
     - tt
     - ss
     - ff
     - Source, or why there is no figure
   * - lock_range_3g2, lock_range_5g0, fine_overlap
     -
     -
     -
     - Not run in the fallback mode. The line bench drives the codes open
       loop, and the mode does not change the lines.
   * - duty_capture_low, duty_capture_high
     -
     -
     -
     - Not run in the fallback mode, which corrects no duty.
   * - glitch_free
     -
     -
     -
     - Not run in the fallback mode. The glitch runs of run C27 include one
       change from the fallback mode to double-edge, with no runt at any
       corner.
   * - lock_tt, lock, skew, dither, duty_45, model_agreement
     -
     -
     -
     - Not run in the fallback mode. The transistor loop runs in the
       double-edge mode only.
   * - fall_offset
     -
     -
     -
     - Not run in the fallback mode, in which the falling detector is off.
   * - rise_offset (stretch)
     -
     -
     -
     - Not run in the fallback mode. The rising detector is the same circuit
       in both modes.
   * - lock_time_3g2 (fallback lock from reset at 3.2 GHz)
     - 627
     - 571
     - 555
     - model, model bench
   * - lock_time_5g0 (fallback lock from reset at 5.0 GHz)
     - 461
     - 533
     - 501
     - model, model bench
   * - relock
     -
     -
     -
     - Not run in the fallback mode.
   * - duty_55
     -
     -
     -
     - Not run in the fallback mode.
   * - fallback_lock (at most 2,048 cycles)
     - 627
     - 571
     - 555
     - model, model bench, worse of 3.2 and 5.0 GHz
   * - power (mW)
     - 0.9072
     -
     -
     - schematic, power bench
   * - power_ratio (stretch)
     - 1.0812
     -
     -
     - schematic, power bench, double-edge over fallback
   * - random_jitter (stretch)
     -
     -
     -
     - Not run in the fallback mode. The edges cross the same stages, with
       the fall code equal to the rise code.
   * - logic_bench
     - 0
     -
     -
     - RTL. The cases fallback_round_trip, fallback_then_double_edge,
       fallback_low_end_then_double, mode_change_while_locked,
       mode_change_during_reload and write_before_release pass.
   * - logic_out_of_range, logic_reset
     -
     -
     -
     - Not run in the fallback mode.
   * - flow_routing, flow_setup, flow_hold
     -
     -
     -
     - One routed controller serves both modes.
   * - out_of_range_2g5_own_45, _50, _55 (project)
     -
     -
     -
     - Not run in the fallback mode, which makes no period check (section
       3.7).
   * - handoff_error (project)
     -
     -
     -
     - Not run in the fallback mode.

The model bench writes the mode one controller edge after the reset
synchronizer has released the registers, reads mode, ready and write_refused
back through the register port in every segment, and stops when a segment
reads a mode other than the one it asks for. Every fallback segment of run
C27 read mode 1, ready 1 and write_refused 0, so the figures above are
measured in the fallback mode. Run CI and the earlier runs measured the
fallback rows in the double-edge mode. Their sequences wrote the mode at the
third controller edge after rst_n rose, while the synchronizer still held the
registers, so the write was lost and the falling loop kept running (design
note on the fallback write in reset). A fallback segment counts as locked on
its rising skew alone, because the mode corrects no duty.

The model bench also prints the duty error of its fallback runs, and writes
the mean skew and the select polarity of each locked window to its segment
record. The table below gives them (model, run C27, 50 % input). They are not
rows of the specification.

=================================  =======  =======  =======
Fallback figure (model, run C27)   tt       ss       ff
=================================  =======  =======  =======
Duty error at 3.2 GHz (points)     -0.663   -2.804   -0.744
Duty error at 5.0 GHz (points)     -1.064   -5.225   -2.036
Mean skew at 3.2 GHz (ps)          0.80     -0.30    1.13
Mean skew at 5.0 GHz (ps)          0.71     -0.71    1.04
Select polarity at 3.2 / 5.0 GHz   0 / 0    1 / 1    0 / 1
Mode, ready, write_refused read    1, 1, 0  1, 1, 0  1, 1, 0
Runt pulses in the fallback run    0        0        0
=================================  =======  =======  =======

With the fall code equal to the rise code, the tile duty carries the
pulse-width distortion of the path at the lock codes, which nothing corrects
in this mode. The tile duty therefore lands up to 5.2 points below the input
duty, the most in pol 1 (ss at both frequencies and ff at 5.0 GHz). The search
now holds the lock point nearest the middle of the line, which is pol 1 in more
of these runs than before (run C25 gave up to 2.8 points).

3.3 Random jitter
-----------------

The stretch row random_jitter (at most 0.8 ps rms at 5.0 GHz) is an estimate,
because ngspice has no periodic noise analysis and its devices are silent in a
transient. The jitter of a noiseless run is never given as random jitter.

The jitter bench takes its own short line table at the corner (fine codes 0,
32, 64, 96 and 127 at coarse 8, and code 64 at coarse 7 and 9) and the lock
codes that the model's preset law gives with no early offset at 5.0 GHz and
45 % input. A transient of the select, both lines, the tile buffer, the 40 fF
load and the detector clock pair at those codes gives every node. From the
tile's rising edge, and from its falling edge, the bench walks back through the
stages that carried the edge to the ref pin, taking at each stage the input
that crossed half the supply last. Each stage is then copied into a small deck
of its own with its channel-connected devices, its gate loads and its wiring.
The supply, the stage inputs and the far nodes of its loads are held at the
levels that the transient gives them when the stage output crosses half the
supply, and the output node is held at that level through a 1 MH inductor,
which leaves it free for noise. The output noise is integrated over the band
by .noise on the sparse solver and divided by the output slope at the
crossing, which gives the stage's timing error, and the stages add in
quadrature. The thermal part is the sum of every white generator (channel, gate
and series resistance), and the flicker part that of the 1/f generators.

The band starts at the loop's tracking bandwidth. In the settled gear the
controller moves a fine code by one step at most every other controller cycle,
once in T = 16 reference periods, so it follows a wander of amplitude A only up
to the fine step over 2 pi A T. With A = 2 ps, half the dither row's limit, and
the fine step of the line law at the lock code, this is 11 to 19 MHz. The band ends at 10 THz, and the bench fails unless that is at least
100 times the fastest stage pole.

The bench checks two known answers in the same run and fails when either
misses. kT/C of 1 fF, integrated by the same noise path, must come within 2 %
of its value at the corner's temperature (2.03 mV at 25 C). The white drain
noise of a 4-fin nmos_lvt with 0.65 VDD on its gate and VDD on its drain, read
as a current at 10 GHz, must come within 0.5 to 2 times 4kTgm at its operating
point. The bench also prints the tile edge's delay change for a 10 mV lower
supply on the path, as ps rms of jitter per mV rms of supply noise.

A second estimate of fine stage 8 stands beside the first. A transient of fine
stages 4 to 12 at the lock codes puts 24 charge kicks of 0.02 fC, one a cycle,
across the rising transition of stage 8's output, and the shift of stage 11's
edge over the charge gives the stage's impulse sensitivity. The white noise
current of the stage at each kick's bias point comes from a copy of the stage
held at that point, and the two give the stage's timing error. The first
estimate holds the bias of one instant over the whole band, so it is expected
to read higher.

The table below gives the figures of run JB. The ``signoff sim`` runs of the
bench at each corner on the same day gave the same figures.

.. list-table:: Random jitter, estimate (schematic, run JB)
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - jitter.rj_rms_ps, tile rising edge (ps rms)
     - 0.460
     - 0.637
     - 0.225
   * - Tile falling edge (ps rms)
     - 0.452
     - 0.624
     - 0.219
   * - Thermal part (ps rms)
     - 0.459
     - 0.636
     - 0.225
   * - Flicker part, BSIM-CMG default noise parameters (ps rms)
     - 0.026
     - 0.030
     - 0.015
   * - ref_select, coarse_line, fine_line, tile_buffer (ps rms)
     - 0.158, 0.343, 0.242, 0.100
     - 0.261, 0.403, 0.383, 0.167
     - 0.101, 0.126, 0.145, 0.059
   * - Stages on the rising edge's path
     - 45
     - 33
     - 31
   * - Band, tracking bandwidth to upper end
     - 15.2 MHz to 10 THz
     - 19.4 MHz to 10 THz
     - 11.0 MHz to 10 THz
   * - Slowest and fastest stage pole (GHz)
     - 2.7, 18.3
     - 2.4, 12.9
     - 3.6, 27.1
   * - Supply (ps rms per mV rms)
     - 0.68
     - 0.71
     - 0.28
   * - Lock codes, coarse, rise, fall
     - 9, 64, 67
     - 3, 61, 65
     - 2, 52, 57
   * - kT/C of 1 fF, run against expected (mV)
     - 2.0266, 2.0289
     - 2.3420, 2.3446
     - 1.7922, 1.7942
   * - Drain noise over 4kTgm
     - 1.01
     - 0.93
     - 1.11
   * - Fine stage 8 from 24 charge kicks, against the first estimate
       (fs rms, thermal)
     - 41.9, 50.4
     - 72.1, 81.1
     - 24.4, 31.4

The stretch row is met at every corner, and the thermal part carries nearly
all of it. At ff the path locks one reference period of delay, where tt and ss
lock two, which is why the ff figures are lower. The three largest single
sources are the NMOS of ref_select's output stage and the two NMOS of the first
coarse unit's return NAND (0.16, 0.15 and 0.15 ps rms at ss). These stages have
the slowest edges, because the select output drives the first coarse unit, and
that unit's return NAND drives the 18-fin and 15-fin gates of the fine line's
first stage. The impulse-sensitivity estimate of fine stage 8 is 0.78 to 0.89
times the first. The dither row gives the edge wander of noiseless transistor
runs, which holds no random jitter. doc/plots/jitter_by_source.png plots the
figures by source, made by tools/plots.py from run JB. The bench does not run
the fallback mode, and no planted fault aims at it.

The figures above carry the limits of the method, which are stated here.

* The noise section of every model card of the ASAP7 kit is empty (no NOIA,
  NOIB, NOIC or EF parameter), so the flicker part comes from the default noise
  parameters of BSIM-CMG, not from the kit. It is not a design result.
* The held output node of each stage copy gives the stationary noise variance.
  The falling stages of the stage decks of run JB, with time constants of 29 to
  47 ps against transitions of 10 to 18 ps, never reach it within an edge. The
  estimate is therefore an upper bound for edges shorter than a stage's time
  constant, and the thermal part reads high by about a third (lubin-edge design
  review, finding F19).
* The supply figure (ps rms per mV rms) holds for supply noise above the
  tracking bandwidth and below about 0.4 GHz (lubin-edge design review, finding
  F19).

3.4 Closed loop on transistors
------------------------------

The loop bench runs the whole analog top on transistors, with the controller
under d_cosim, at 5.0 GHz with a 45 % input for 320 reference cycles from
preset codes 20 ps early, beside the behavioural loop from the same preset.
The stimulus pulls rst_n low between controller edges 2.25 and 2.75, after
the reset synchronizer has risen, so that every register sees its reset fall.
The registers are released at edge 4, the first preset write comes at edge 5
and CODE_COARSE at edge 7. Each group of code pins reaches the line after the
routed latency of its corner (section 1), through dac_bridge outputs with
10 ps edges. Settling is counted from the first reference edge for the lock
rows, and from the cycle at which the preset step lands for model_agreement,
which counts the rising skew alone. The figure that also waits for the duty is
printed beside it. The transistor deck's TSPC divider starts at any of its
phases, so the landing cycle is read from its code pins.

Before the loop runs, the bench takes its own line tables at the corner, in a
copy of the analog top without the decision registers. A coarse sweep (codes
17 down to 0 at fine codes 64, six periods a code, ending with an isolated
pulse) gives the delay of every coarse unit and the tail from the coarse
line's output to the tile. Nine fine codes are then taken at the coarse code
where the preset lands, and taken again if the preset that the fit gives lands
elsewhere, so that the model never extrapolates to its lock codes. The bench
also takes the thresholds of the transistor detectors from a run in which the
tile edge slides past the reference. Each of the model's detectors is a
Verilog-A sampler that holds the tile at the instant at which ref crosses a
level on its ramp, set by that threshold (design note on the model
detectors). The model's line is split into a head for the select and the
coarse units and a tail that carries the fine codes, so a code change meets
only the edges in the fine line, and its code pins take the divider's lag of
the corner on top of the routed latency (design notes on the model at the lock
codes and on the model's code pins). The transistor loop integrates with a
1.9 ps largest step, set from a comparison with 1 ps (lubin-edge run record
"Largest time step of the transistor loop"), and the line tables integrate
with the same step, so that the fit sees the delays that the transistor loop
integrates. The model runs at a 0.5 ps largest step. The bench prints the
codes of every controller cycle, and for each run the peak skew after its
first crossing of zero, the model's delay error at the landing codes, the
largest difference of the two runs' per-cycle rising skew from the landing to
the transistors' settling, and the error of the model's law at every code that
the loop holds.

The table below gives the loop bench's transistor and model figures beside its
rows of section 3.1, from run C27. The nominal detector thresholds are in
section 4.

==============================================  ==========  ==========  ==========  ===============
Figure                                          tt          ss          ff          Source
==============================================  ==========  ==========  ==========  ===============
Step lands at cycle                             46          63          67          schematic
Step lands at cycle, model                      47          64          62          model
Skew settling from the step (cycles)            118         71          87          schematic
Skew settling from the step, model (cycles)     118         71          95          model
Skew and duty settling from the step (cycles)   118         71          87          schematic
Skew at the first measured cycle (ps)           -19.55      -20.10      -19.98      schematic
Skew at the first measured cycle, model (ps)    -19.77      -19.98      -19.70      model
Delay error at the landing codes (ps)           -0.22       +0.12       +0.28       model less
                                                                                    schematic
Largest per-cycle skew difference, landing to   0.87        1.77        2.76        model against
settling (ps)                                                                       schematic
Peak skew after the first crossing (ps)         4.20        3.46        3.83        schematic
Peak skew after the first crossing, model (ps)  4.25        3.41        3.97        model
Largest law error at a held code (ps)           0.22        0.31        0.30        model against
                                                                                    schematic
Mean skew over the last 96 cycles, model (ps)   0.97        -0.34       1.47        model
Code values in the last 96 cycles, rise and     2 and 2     2 and 2     2 and 2     schematic
fall
Preset coarse, rise, fall                       8, 62, 64   3, 33, 38   1, 35, 41   bench
Coarse units, least and largest (ps)            17.84 to    26.17 to    12.35 to    schematic,
                                                18.99       28.14       13.47       rise edge
Tail from the coarse line to the tile, rise     188.4 /     259.3 /     144.2 /     schematic
/ fall (ps)                                     185.4       255.0       141.6
==============================================  ==========  ==========  ==========  ===============

The loop meets lock, skew, dither and duty_45 at every corner with the routed
code latency, and each code ends toggling between two values. model_agreement
is met at every corner: the two loops settle in the same cycle at tt and ss,
and at ff the model settles 8 cycles later. The law error is the delay that
the model's fitted law gives at each code that the loop holds, less the
transistor line's delay of the rising edge at that code, taken at its last
tile edge before the next move. It stays within 0.31 ps,
which misses the aim of 0.2 ps at ss and ff (model_code_delay on the pending
list). The peak after the first crossing stays 0.5 ps inside the 4 ps band
only at ss, because the move after the crossing is voted on decisions taken
before it. At tt both loops peak just outside the band, which puts their
settling at 118 cycles from the step, and the overshoot stands on the pending
list as loop_overshoot. The attempts on model_agreement are recorded in the
lubin-edge run record "Attempts on model_agreement". The lock transient of the
loop and model runs of run C25 is plotted in doc/plots/lock_transient.png, and
the tuning curves of that run's line bench fine sweep in
doc/plots/fine_tuning.png, both made by tools/plots.py (``make plots``).

3.5 Behavioural loop
--------------------

The model bench takes its own sparse line table, detector thresholds and fit at
each corner and runs the behavioural loop (Verilog-A line cells and detector
samplers, XSPICE divider and decision registers, the controller under d_cosim).
Each group of code pins reaches the line after the routed latency of its corner
(section 1), and the model's select changes each path only while that path's
input is low, as ref_select does (design note on the model select). Lock from
reset starts each DVFS sequence, which then relocks from stored codes, and each
select polarity is forced in turn by an extra delay in the tile path. Every
sequence writes its registers one controller edge after the reset synchronizer
has released them, and reads mode, ready and write_refused back in every
segment. Its table integrates with the loop bench's 1.9 ps largest step, and
the loop with a 0.5 ps largest step, which the detector samplers need. Runs
before S24 took 1 ps. Like the loop bench, it takes every coarse unit's delay
from a coarse sweep, which runs beside its table. Its rows in section 3.1 are
model figures fitted to schematic tables, from run C27.

The table below gives the model bench's other figures of run C27 (model).
Every case of the DVFS runs was reached by the search, with no preset
(preset_cases = 0 at every corner).

=========================================  ============  ============  ============
Figure                                     tt            ss            ff
=========================================  ============  ============  ============
Slowest relock, from and to (GHz)          3.2 to 5.0    4.0 to 5.0    3.2 to 5.0
Mode, ready, write_refused read back in    0, 1, 0       0, 1, 0       0, 1, 0
the DVFS runs
Runt pulses in the DVFS and fallback runs  0             0             0
=========================================  ============  ============  ============

A segment counts as locked once lock is set and both the rising skew (within
4 ps) and the duty (within 1.5 points) stay in their bands to its end, for at
least a 64-cycle window. A segment that ends with lock set for a whole window,
but whose skew or duty does not stay in its band, is a loop at rest. Its
window's duty error still enters duty_55, and the lock row of that reset is
left unprinted with a note, which sign-off fails as not measured (design note
on the duty at rest). A segment that ends without a window of lock stops the
bench.

3.6 Line bench
--------------

The line bench runs ref_select, the coarse and fine lines and the tile buffer
open loop on transistors at each corner, with the code pins driven as the
controller's output cells drive them. It sweeps the coarse code at 3.2 GHz
(with spot codes at 5.0 GHz) and both fine codes together at 5.0 GHz, one code
a cycle. It then runs the duty spot checks and the glitch runs. These are pol
flips, one-unit coarse steps at ten instants over a period at an odd and an
even unit, the reload that flips pol in the controller's order, a change from
the fallback mode, and hand-offs both ways at coarse 2, 8 and 15 with the
coarse and fine pins moved together at the controller's edge. The definitions
of its figures are in the docstring of benches/line.py. It integrates with a
1.9 ps largest step.

The table below gives the line bench's figures beside its rows of section 3.1,
from run CI (schematic). Run C8, the whole run of commit 34b3e99 and the bench
runs of 2026-12-23 on the circuits of commit e1aab6e gave the same figures to
the last digit. The coarse step is given in section 5 and the supply
sensitivity in section 8.

======================================  ================  ===============  ===============  ===============
Figure                                  Plan              tt               ss               ff
======================================  ================  ===============  ===============  ===============
Inner coarse span, codes 1 to 16 (ps)   184 to 200 at ff  276.3            407.0            193.4
Fine span in the sweep, rise / fall                       78.6 / 78.5      102.4 / 102.1    63.8 / 63.9
(ps)
======================================  ================  ===============  ===============  ===============

The line covers the lock range with spare coarse steps at every corner, each
fine code spans a coarse step with wide overlap, and the glitch runs give no
runt at any corner, where the current-starved line gave three at ss. The duty
capture rows rest on the swept code law until the spot runs at the capture
limits settle longer. The bench's largest fine step in the sweep (up to
1.65 ps at ss) is larger than the fine line records give (section 10), because
an edge in flight meets the next leg in its later stages, while the records
measure each code settled.

3.7 Controller logic
--------------------

The logic bench closes the controller's loops around a behavioural line with
the measured 1/I law and a detector with the real latency. For the 2.5 GHz
case, the R1 sweeps and the drift cases it takes the laws fitted to the fast-
and slow-corner line tables of the thermometer fine line (benches/logic/line_ff.svh
and line_ss.svh, made by ``make line-fit`` on 2026-12-25). The codes reach the
line one routed latency after the controller's edge, the latest group of the
corner (section 1). The settling and toggle cases take the slow-corner
324.7 ps, and the other cases the latency of the corner of their line law. On
every controller cycle of every case the bench also checks that the 254
thermometer lines carry the codes that leave at the same edge. In run C27 the
bench gave 47 cases with no failure and no listed miss, so logic.failures = 0,
logic.listed_misses = 0 and logic.out_of_range_raised = 1. Its Icarus reset
test gave logic.unknown_outputs = 0 with the thermometer lines included (RTL).

In the double-edge mode the search opens with a period check. It probes
coarse codes 0 to 17 in turn, with both fine codes at mid-span, in the
polarity that the search starts in. The rise detector's vote turns where a
tile edge crosses the reference rising edge, and the fall detector's where one
crosses the falling edge, so a run of probes over which neither vote turns
spans about the shorter phase of the reference, less the path's pulse-width
distortion. Fourteen such probes, 13 coarse steps or at least 167 ps on the
fastest line (12.87 ps a step at ff, 0.735 V, -40 C), raise out_of_range at
once. In range that phase is at most 156 ps (3.2 GHz, 50 % input), and at
2.5 GHz it is 172 to 200 ps over 45 to 55 % input with up to 8 ps of
distortion (computed on the ff fit). The check takes 18 probes of three
controller cycles, 432 reference cycles, before the scan. The fallback mode
has no fall votes, and the rise votes alone stay equal for up to 172 ps at
3.2 GHz, so there the search starts with the scan.

The search takes the lock point nearest the middle of the line. Each pass
starts at coarse code 8 and widens the probed span by one code a probe, the
upper side first and then the sides in turn (8, 9, 7, 10 and on to 1 and 16),
with both fine codes at mid-span. A probe that differs from its inner
neighbour marks a transition. An early-to-late step with rising code is a lock
point of the scan's polarity, and a late-to-early step one of the other
polarity, which only the first pass takes. At each transition both fine codes
are found together, and the transition is held once both lie between 1 and
125. A pass without a lock point repeats in the other polarity, and
out_of_range is raised only at the end of the second pass, so a line without
a lock point in the inner span raises it after the period check and two passes
of 16 probes of three controller cycles. Tracking hands the coarse code on over the whole
line, codes 0 to 17, so the spare coarse step at each end serves drift
(section 8). Case R1 next_transition_after_pin sweeps 626 insertions on the
fast-corner fit at 3.2 GHz with 8 ps of pulse-width distortion and locks at
every one, and raises out_of_range at each of the 38 insertions at 2.5 GHz
that leave no edge crossing in the inner span. Case next_transition_ss locks
at all 626 insertions on the slow-corner fit. The longest lock from reset in
these sweeps took 1,180 reference cycles at the ff fit and 1,052 at the ss fit
(run C27), 432 of them in the period check.

The 2.5 GHz cases take the ff fit. Case out_of_range_2g5 takes the duty and
the insertion farthest from every edge crossing, 55 % input at 0.5 ps, where no
lock point lies in the inner span. Cases out_of_range_2g5_own_45, _50 and _55
take 45, 50 and 55 % input at the path's own insertion, the 1.60 ps that puts
the rise edge of the ff transistor loop's lock codes at 5.0 GHz (pol 0, coarse
2, rise 52, section 3.4) on the reference edge, and at that insertion moved by
-10, -5, +5 and +10 ps. There the line spans path delays of about 180 to
400 ps at mid-span fine codes and holds the reference's second phase whole, so
the period check raises out_of_range in each of the 15 runs, after 404 to 476
reference cycles (run C27). The check sees a long phase only where the line
holds it whole. Over insertions 5 ps apart across the period, the flag is
raised at 24, 32 and 26 of 80 insertions at 45, 50 and 55 % input, from about
10 ps (45 and 55 %) or 27 ps (50 %) below the own insertion to 48 ps above it
(run OI: a copy of the logic bench with that sweep in place of its cases, on
the RTL of run C27, outside sign-off). The ff corner is the fastest point of
the supply and temperature ranges, so there the path only grows, toward the
larger margin. At the other insertions the line holds a lock point and the
loop locks at 2.5 GHz.

Case L2 toggle_largest_step (ss 1/I law, 1.04 ps steps at rise code 120/121,
5.0 GHz, 45 % input) was a listed miss with a 48-cycle toggle, because the
first word voted after each move held stale decisions and tied. With the vote
that counts only the two newest decisions of that word (section 1), it locks
after 88 reference cycles and both codes toggle every 32 cycles (rise
120/121, fall 118/119, 32 changes each in 64 controller cycles), and it
passes. Case toggle_smallest_step (ff, 0.25 ps steps) toggles every 32 cycles
on both codes as before.

Two cases cover the register port after reset and a DVFS step. In
write_before_release a write at the edge that releases the registers is
refused and flagged in write_refused, and later writes land (design note on
the fallback write in reset). In preset_after_dvfs_step a preset of pol 1,
coarse 6 written right after a freeze release at a new DVFS point holds, and
the loop locks at the preset codes after 40 reference cycles with no new
search (design note on the preset after a DVFS step). Run on the earlier
controller, that case fails with the search restarted at coarse 4.

The cases one_way_run_under_limit and one_way_run_over_limit hold loss_of_lock
to the sixteenth one-way move, and a copy of the controller that trips at eight
moves failed both. The planted fault, a reload that flips pol before the fall
code has reached the rise code, fails the DR5 case.

ASAP7 has no flip-flop with an enable, so every register that holds its value
takes a multiplexer. The registers that load rarely therefore sit behind the
kit's clock-gating cell, one gate for each register group. The groups are the
rise and the fall thermometer outputs (each clocked only in a cycle that moves
its code), each table entry and each stored fall offset, and the lower and
upper step count of each fine code. That makes 14 gates in front of 366 of the
531 flip-flops. In simulation the gate is a latch and an AND gate
(rtl/lubin_clock_gate.sv), and synthesis reads rtl/asap7_clock_gate.v in its
place, which instantiates ICGx1 with its scan enable tied low. The gate enables
carry no reset term. Verilator starts every flip-flop at zero, so a gated
register sees its reset only if reset_n falls, and every bench therefore holds
rst_n high over at least two ctl_clk edges before it pulls it low (design note
on the clock-gate reset in simulation).

``make synth`` reports the mapped controller on the slow-corner LVT Liberty of
the stock flow, the flavour that the flow uses (section 11). The table below
gives its figures from runs of 2026-12-23 before and after the clock gates, and
from runs of 2026-12-24 on the RTL of commit 259a209 and on the RTL with the
scanning search (run C25), on the RTL whose search widens from the middle of
the line (run C26), and from the current RTL, whose double-edge search opens
with the period check (run C27), all with the same Yosys. The plan's budget of
800 cells stays missed.

========================  =======  ==========  ===========  ===============
RTL                       Cells    Flip-flops  Clock gates  Cell area (um2)
========================  =======  ==========  ===========  ===============
Before the clock gates    3,047    510         0            452.7
With the clock gates      2,640    510         14           411.9
Commit 259a209            2,673    515         14           414.4
Scanning search           2,631    518         14           411.5
Search from the middle    2,658    525         14           417.3
With the period check     2,765    531         14           429.8
========================  =======  ==========  ===========  ===============

4 Static skew and duty with the detector offsets
================================================

The transistor loop runs with nominal devices, so its skew and duty carry each
detector's systematic threshold but no mismatch. The mismatch bench draws
DELVTRAND from a normal distribution of 15 mV sigma for every device of
detector_clocks and both sense_flops, for 40 fixed seeds, and finds each
detector's offset by bisecting the tile edge to 0.19 ps, all 40 samples in one
deck. The table below gives its mean and sigma beside the nominal thresholds
that the loop bench measured, all from run C25, schematic and untrimmed, on
the detectors with the parallel instances (design note on the detector's
parallel instances).

=========  ===============  ===============  ====================
Corner     Rise mean/sigma  Fall mean/sigma  Nominal rise/fall
           (ps)             (ps)             (ps, loop bench)
=========  ===============  ===============  ====================
tt         +0.65 / 0.55     +0.84 / 0.41     +0.71 / +1.08
ss         -0.62 / 0.80     +0.42 / 0.79     -0.44 / +0.09
ff         +1.16 / 0.41     +1.51 / 0.32     +1.23 / +1.49
=========  ===============  ===============  ====================

fall_offset is met at every corner with the largest figure at ss (2.78 ps),
and the stretch row rise_offset misses at ss by 0.03 ps. Before the parallel
instances both detectors' mean offset at ss was about -2 ps and fall_offset
was 5.42 ps there. A contribution table at ss (``make
detector-contributions``) found three devices carrying 60 % of the fall
variance, and the eight attempts on the row are recorded in the lubin-edge run
record "Attempts on the fall offset".

The detector threshold records (run DT, schematic) slide the tile edge past
the reference at 5.0 GHz with the tile loaded by 0.5, 1 and 1.5 times 40 fF
times cap_scale. Run on the detectors before the parallel instances, they
gave thresholds that move by up to 3.6 ps at ss over the load spread, against
the plan's 0.5 ps, and they were not run again on the present detectors. Identical armed first stages on ref and tile
held every threshold within 1.2 ps, but they delayed the fall decision at ss so
much that the transistor loop settled slower than the model and
model_agreement missed at ss. That design was not kept, and the attempts are
recorded in the lubin-edge run record "Attempts on the detector offset".

The mean over the seeds lies within 0.4 ps of the nominal threshold for each
detector at every corner, so the nominal loop figures already hold the mean
offset, and only the spread is added to them (lubin-edge design review,
section 1, DR8). The skew takes the rising detector's
spread alone, 3 sigma_r, and the estimate is sqrt(skew^2 + (3 sigma_r)^2). The
duty takes both detectors. Their offsets are taken as independent, although
they share detector_clocks and their correlation was not measured, so the
spread of the tile high time is 3 sqrt(sigma_r^2 + sigma_f^2), which becomes
points at 2 ps a point at 5.0 GHz. The duty estimate is
sqrt(duty^2 + spread^2). The linear sum of the magnitude and the spread is
given beside each as a bound. Every figure of the next table is an estimate
from run C25 (loop and mismatch benches, schematic).

======  =======  =========  =======  =======  ========  ========  =======  =======
Corner  Skew     3 sigma_r  Skew     Skew     Duty_45   Spread    Duty     Duty
        (ps)     (ps)       quadr.   linear   (points)  (points)  quadr.   linear
======  =======  =========  =======  =======  ========  ========  =======  =======
tt      0.947    1.65       1.90     2.60     0.070     1.03      1.03     1.10
ss      -0.850   2.41       2.55     3.26     0.381     1.69      1.73     2.07
ff      1.475    1.22       1.91     2.70     0.181     0.77      0.79     0.95
======  =======  =========  =======  =======  ========  ========  =======  =======

With 3-sigma detector offsets the skew estimate stays within 4 ps at every
corner (at most 2.55 ps at ss). The duty estimate stays within 1.5 points at
tt (1.03) and ff (0.79) and exceeds it at ss (1.73). The rows skew and duty_45
judge the nominal loop alone, and both are met there.

5 Coarse hand-off edge error
============================

When a fine code reaches the end of its span, the coarse code moves one unit
and both fine codes move back by their counted step. The controller launches
the coarse and fine pins at the same edge, and several edges are in flight in
the lines, so an edge that meets the new fine codes on the old coarse path, or
the reverse, lands away from both settled places. The line bench hands off up
from coarse 2, 8 and 15 and down from coarse 3, 9 and 16, with the pins driven
as the controller's output registers drive them. It gives the largest error of a
tile edge against the settled delay of its own setting, in fine steps at the
codes of that setting (positive is late). The table below gives each hand-off
from run CI, schematic.

===============================  =======  =======  =======
Hand-off (fine steps)            tt       ss       ff
===============================  =======  =======  =======
Up, coarse 2 to 3                -29.40   -34.77   -24.62
Down, coarse 3 to 2              38.87    41.72    37.26
Up, coarse 8 to 9                -25.53   -5.76    -23.84
Down, coarse 9 to 8              37.28    -8.48    36.80
Up, coarse 15 to 16              0.41     0.91     23.17
Down, coarse 16 to 15            -0.04    -1.66    34.73
handoff_error, largest           38.87    41.72    37.26
===============================  =======  =======  =======

The largest error comes from the hand-off down from coarse 3 to 2 at every
corner. The bench does not print which edge gave it, nor the step that it
used. The table below converts it to ps with the local fine step (mean over
four codes each side) of the line bench's fine sweep of run CI, taken at the
codes of the old setting (both codes at 0) and of the new one (the counted
step of each code, rise/fall 31/31 at tt, 34/35 at ss and 29/29 at ff). The
conversion is an estimate.

==========================================  ==============  ==============  ==============
Figure                                      tt              ss              ff
==========================================  ==============  ==============  ==============
Local fine step at those codes (ps)         0.50 to 0.64    0.61 to 0.70    0.38 to 0.54
Largest hand-off error (ps, estimate)       19.5 to 24.8    25.3 to 29.0    14.1 to 20.3
Coarse step, smallest to largest (ps)       17.8 to 19.2    26.2 to 28.1    12.3 to 13.6
Mean fine step over the sweep (ps)          0.618           0.805           0.503
==========================================  ==============  ==============  ==============

The mean step of the sweep would give 24.0, 33.6 and 18.7 ps, which overstates
the error because the steps near both codes are smaller than the mean.

At a hand-off the tile sees one or two edges displaced by about one coarse
step, up to about 29 ps at ss, which is 15 % of a 5.0 GHz period. One tile
cycle is shortened by that much and its neighbour lengthened, and the edges
then return to their settled places. No hand-off run gave a runt (a tile phase
shorter than half the shorter input phase) at any corner of run CI or at the
four crossings of run XR. With every wire load doubled at ss the hand-off down
from coarse 3 lost a whole tile pulse (run WL). Hand-offs happen while the
loop tracks, with the tile clock running, whenever drift takes a fine code to
an end of its span. The tile's timing must allow for one such short cycle at
each hand-off until the change travels behind the boundary edge, which the
lubin-edge architecture document, section 3, places after every row of the
specification.

6 Area
======

Nothing analog is drawn on this kit, so the analog area is an estimate. The
tool tools/area.py reads the subcircuits of circuits/ and counts every
BSIM-CMG device under lubin_edge, each instance of a block counted again. Each
device's footprint is (nfin x 27 nm fin pitch + one fin pitch of margin) times
2 x 54 nm poly pitch (the gate and its shared diffusion), and the summed
footprints are doubled for placement and routing, as is usual for hand-placed
custom analog. The 40 fF tile load is the tile's own clock net and is not part
of the IP, so it takes no area here. The controller figures are the areas that
the stock OpenROAD flow reports for the routed lubin_ctrl in the flow bench of
run C27 (LVT cells, 48 % utilization). No DRC and no LVS were run on that
layout. The table below gives the output of tools/area.py on the circuits and
the flow bench folder of run C27, with the analog devices and the controller
areas of the flow report and their sum.

===================================  ===========  ==========================
Figure                               Value        Source
===================================  ===========  ==========================
BSIM-CMG devices of the analog top   1,535        circuits, run C27
Fins                                 3,176        circuits, run C27
ref_select (um2)                     0.286        estimate
coarse_line (um2)                    3.674        estimate
fine_line (um2)                      5.208        estimate
tile_buffer (um2)                    0.703        estimate
detector_clocks (um2)                0.537        estimate
sense_flop, two (um2)                0.554        estimate
decision_shift, two (um2)            2.531        estimate
tspc_div8 (um2)                      0.245        estimate
Analog device area (um2)             13.74        estimate
Placement and routing factor         2            estimate
Analog area (um2)                    27.5         estimate
Controller cell area (um2)           631.0        flow report, run C27
Controller core area (um2)           1,314.8      flow report, run C27
Controller die (um2)                 1,632.0      flow report, run C27
Total, analog and controller die     1,659.5      estimate
===================================  ===========  ==========================

The controller takes almost all of the area. The table below splits its
cell area by the classes of the flow's final report on the controller before
the scanning search (runs S24, 629.4 um2), whose split was not taken again
for the 5,306 cells of run C27.

=======================================  =======  ==========
Cell class                               Cells    Area (um2)
=======================================  =======  ==========
Multi-input gates                        2,726    297.9
Flip-flops                               515      193.4
Timing repair buffers                    860      63.6
Clock tree buffers and inverters         156      32.4
Tie cells                                406      17.8
Inverters                                241      11.0
Tap cells                                333      9.7
Clock gates                              14       3.7
Total, fill left out                     5,251    629.4
=======================================  =======  ==========

Section 3.7 gives the mapped controller of ``make synth``, before the flow's
own synthesis, placement and repair.

7 Power by block
================

The power bench runs two transistor decks at tt, 5.0 GHz and 45 % input from
one supply value, with a supply source for each block. Each source's power is
averaged over four controller cycles (32 reference cycles), in which each fine
code moves once up and once down, as it does at lock.

The analog deck holds the analog top at its lock codes (pol 0, coarse 9, rise
64, fall 67) with the 40 fF tile load. The bench takes those codes from its own
line table, the loop bench's, through the model's preset law with no early
offset. tspc_div8 drives the root of the controller's clock tree, whose leaves
carry the controller's clock pins as capacitors (0.49 fF for a flip-flop and
2.27 fF for a clock gate, the typical Liberty), and each word output carries
the controller's input pins. The code lines that move follow the controller's
outputs of the gate-level run below through sources with 10 ps edges, and the
power of those sources is the code lines' gate charge.

The controller deck holds the synthesised controller on kit transistors. Yosys
write_spice puts the synthesised netlist onto the kit's schematic cell netlist
(asap7sc7p5t_28_L.cdl), because the extracted one stops at power-up. Each
cell's signal nets carry an even share of that cell's extracted wiring
capacitance from the kit's extracted netlist, and every signal net carries
0.23 fF of routed wire for each sink pin, the mean of the routed nets of the
flow run of 2026-12-23. A fixed tree of kit buffers drives the clock pins. A BUFx8 root drives one
BUFx4 for each 16 clock pins on ctl_clk, and each clock gate with more than 16
flip-flops behind it drives BUFx4 leaves of its own. The root is driven through
an inverter of the divider's output size. The words change as decision_shift's
register drives them, with the clock-to-output and edge of the bench's own
transistor run of tspc_div8 and decision_shift at tt.

The controller deck starts in the tracking state at the lock codes. An Icarus
run of the synthesised netlist, with the cell functions of the kit's Liberty,
follows the reset pulse and the preset writes of the loop bench and closes a
behavioural loop until both codes toggle in the half-rate gear. Its outputs
must equal those of the RTL run of the same testbench in every cycle, and it
gives the level of every net and flip-flop at the chosen edge. Each run reads
CONTROL and STATUS back through the register port, and the bench fails unless
the double-edge run reads mode 0 and the fallback run mode 1, both with ready
set and no refused write. The inner nets of each cell, the flip-flops' slave
nodes among them, start from an operating point of one instance of that cell at
its input setting, with the slave node held at its state in that small deck
(design note on the start of the controller deck). The bench fails unless the
transistor controller gives the gate-level run's codes before the first edge
and after each of the four. The largest time step is 5 ps. The fallback mode
holds the falling detector's tail off and the fall word at a tie.

The table below gives the power of each block from run C27 (schematic, the
controller on the kit's cells).

============================================  ==========  ===========  ==========
Block                                         Plan (uW)   Double-edge  Fallback
                                                          (uW)         (uW)
============================================  ==========  ===========  ==========
fine_line                                     250         156.0        156.0
coarse_line                                   200         83.4         83.4
ref_select                                    40 (1)      9.7          9.7
tile_buffer and 40 fF                         300         167.8        167.8
detector_clocks, sense_flops, decision_shift  150 (1)     105.8        113.6
tspc_div8, driving the tree's root            30          7.4          7.4
Moving code lines, gate charge                            below 0.1    below 0.1
Clock tree of the controller                  250 (2)     90.9         90.8
lubin_ctrl on the kit's cells                 250 (2)     359.9        278.5
Total (mW)                                    1.5 (row)   0.981        0.907
============================================  ==========  ===========  ==========

(1) The plan holds 40 uW for ref_select and detector_clocks together, and 150
uW for the two detectors with their shift registers. (2) The plan holds 250 uW
for the controller and its clock tree together.

The row power is met with 0.52 mW to spare, and power_ratio is 1.081 against
1.15. The analog blocks draw 0.530 mW and stay under their plan, as an earlier
transistor loop run near lock gave (0.53 mW over 60 cycles). The controller and
its tree draw 0.451 mW against the plan's 0.25 mW, which stands on the pending
list, and the analog blocks give the margin to the limit. The fallback mode
saves 81.4 uW in the controller, but its detectors draw 7.8 uW more than in the
double-edge mode, where they drew 17.8 uW less before the parallel instances
(run C24). That stands on the pending list as fallback_detector_power. With
the period check in the search, the controller draws 15.1 uW less in the
double-edge mode and 18.9 uW less in the fallback mode than in run C26
(375.0 and 297.4 uW), and its tree 2.7 uW more (88.2 uW). The search is idle
in both decks, and the cause of these changes was not looked for. The controller's power was not split into
flip-flops, logic and wiring. The code-line sources draw under 0.1 uW, because
one line of each code moves each way in the window.

In the controller deck ctl_clk swings 0.709 V at the tree's leaves, against
0.705 V at the lumped leaves of the analog deck. The tree with the real pins
takes 90.9 uW, against 66.2 uW with the Liberty pin capacitances alone in the
analog deck, and the inverter that drives the root takes 0.4 uW, which the
divider of the analog deck counts (run C27, schematic).

The analog deck holds 1,587 BSIM-CMG instances and the controller deck 33,344.
In run C27 the analog decks took 175 and 173 CPU seconds and the controller
decks 1,024 and 999 (double-edge and fallback), and the bench 1,764 s of
wall time and 2,875 CPU seconds. The other 504 CPU seconds went to the line table,
the detector and word runs, the cell level decks, Yosys and the gate-level
runs.

8 Supply sensitivity
====================

The supply sensitivity of the path is given here for the lubin-edge design
review, section 3, F7. The table below gives the tile
rising-edge delay added per mV of supply drop at mid codes, from a 1 % drop at
5.0 GHz (line bench, run CI), and the whole path's figure from the fine line
records at codes 64/64 (run FR), both schematic.

========================================================  =======  =======  =======
Figure                                                    tt       ss       ff
========================================================  =======  =======  =======
Delay per mV, line bench delay_per_mv_ps (ps per mV)      0.636    0.958    0.384
Delay per mV, whole path, rise / fall (ps per mV, FR)     0.63 /   0.95 /   0.39 /
                                                          0.64     0.96     0.40
========================================================  =======  =======  =======

The jitter bench gives the same sensitivity as ps rms of jitter per mV rms of
supply noise at the lock codes, with the band in which it holds (section 3.3,
run JB, estimate). In that band 1 mV rms of supply noise on the path adds
about as much as the whole random part, so the supply of the lines needs its
own filtering. At the crossings of run XR the line bench gives 1.05 ps per mV at ss and
-40 C, and 1.15 ps per mV at ss with doubled wires (run WL).

The loop tracks slow supply drift. loss_of_lock is set at the 16th one-way
move since the last reversal, so a drift that moves the tile edge by more than
about 16 fine steps before the loop reverses (about 10 ps at tt, an estimate
from the mean fine step) is flagged rather than tracked silently. The logic
bench cases one_way_run_under_limit and one_way_run_over_limit hold that
count (runs S24, RTL).

How far the loop follows a drift depends on the line left on each side of its
lock point. The search holds the lock point nearest the middle of the line
(section 3.7), and tracking hands the coarse code on over codes 0 to 17. The
logic bench's sweeps lock from reset at 3.2, 4.0 and 5.0 GHz, 45, 50 and 55 %
input and insertions 5 ps apart over one period, then ramp the path delay at
10 ps per 400 ns by the corner's supply range (70 mV at the delay per mV
above) up, and by twice that down. The table below gives the line that the
law leaves at the least favoured lock of each sweep, and the ramps that every
lock followed with lock held and the tile ending within the skew and duty rows
(run C27, RTL on the fitted laws).

==================================================  ===============  ===============
Figure                                              ss fit           ff fit
==================================================  ===============  ===============
Locks from reset in the sweep                       459              459
Coarse position of the locks (mid-span fine codes)  4.4 to 11.2      1.3 to 14.8
Least line to shorten / lengthen at a lock (ps)     169.4 / 195.1    35.9 / 51.2
Ramps followed by every lock (ps)                   +67.1, -134.1    +26.9, -53.8
==================================================  ===============  ===============

The cases supply_drift_ss_rising and supply_drift_ss_falling take the lowest
and the highest lock from reset over insertions 1 ps apart at 4.35 GHz and
50 % and at 4.2 GHz and 55 % input on the ss fit, where a lock at coarse 1
used to be lost after 33 ps (design note on the lock point and supply drift).
The lowest locks, at coarse 5.3, leave 194.9 and 194.1 ps to shorten and the
highest, at 10.2 and 10.8, leave 235.4 and 220.9 ps to lengthen, and each
follows 67.1 ps (run C27).

Temperature moves the path as well. From -40 to 125 C at 0.665 V the inner
coarse span at ss grows from 356.4 to 407.0 ps (runs XR and CI), 14 %, and
the supply range moves the path by about 12 %, so both together move a path by
about 28 %. At ss that is about 175 ps on the longest paths that lock at
3.2 GHz (two periods), close to the least line at a lock of the sweep. At ff
the inner span grows from 193.4 ps at 0.735 V and -40 C to 247.4 ps at
0.665 V and 125 C (runs CI and XR), also 28 %, about 87 ps on a path of one
3.2 GHz period, which the line cannot follow from every lock. The line spans
about 283 ps at ff (17 coarse steps and the fine span), and at 3.2 GHz lock
points of alternate polarity can lie about 180 ps apart, so even the lock
nearest the middle can leave under 52 ps on one side, and less where the fall
code holds a duty offset. These drift figures are estimates from the line
bench and the fitted laws. A drift beyond the line's reach takes a fine code
to its end at coarse 0 or 17, out_of_range is set after eight moves there, and
the loop does not search again until a restart. The shortfall at ff stands on
the pending list as drift_reach.

9 Doubled wire loads and crossings
==================================

Nothing analog is drawn on this kit, so the layout step is a run at the slow
corner with every wire load doubled (wire_scale = 2). ``make wire-loads``
(tools/corner_runs.py) runs the line bench, the detector threshold run and the
loop bench at ss with the wire loads as drawn and doubled, and records their
figures. The table below gives them (run WL, thermometer fine line with the
circuits of commit d231313, schematic, with the loop's model figures from the
behavioural loop).

==============================================  ============  ===============  ===============
Figure                                          Limit         Wires as drawn   Wires doubled
==============================================  ============  ===============  ===============
lock_range_3g2 / lock_range_5g0 (steps)         at least 1    5 / 6            6 / 7
Inner coarse span (ps)                                        407.0            580.4
Coarse step, smallest to largest (ps)                         26.2 to 28.1     37.2 to 39.8
fine_overlap (fine steps)                       at least 2    90               78
duty_capture_low / duty_capture_high (%)        45 / 55       37.00 / 60.35    38.17 / 59.21
Runt total of the glitch runs                   0             0                not printed
Delay per mV of supply (ps)                                   0.96             1.15
Detector thresholds, rise / fall (ps)                         -2.17 / -1.66    -3.08 / -1.82
Loop settling (cycles)                          224           140              164
Skew (ps)                                       -4 to 4       -2.36            -3.15
Dither (ps)                                     4             0.77             0.82
duty_45 (points)                                -1.5 to 1.5   +0.25            +0.58
model_agreement (%)                             at most 20    32.4 (missed)    6.8
==============================================  ============  ===============  ===============

With doubled wires every loop row holds. The skew moves 0.8 ps towards its
limit, mostly because the rising detector's threshold moves by 0.9 ps as the
tile edge slows, the dither hardly moves, and the duty error grows by 0.3
points. The coarse step grows by 41 %, so the range margin grows by a step at
each frequency and the fine overlap shrinks to 78 codes. The duty capture
margins move by about a point. The line bench did not finish cleanly with
doubled wires. Its 5.0 GHz spot at coarse 16 measures an edge that meets the
move to code 17 inside the line, now four periods long, and gives 996.8 ps
against 963.1 ps at code 16 in the sweep, which is the bench's own timing. Its
hand-off down from coarse 3 to 2 lost a tile pulse (a missing cycle, no runt),
which the same move with the wires as drawn does not, so handoff_error and the
runt total were not printed. Every runt group that ran printed 0, and the fall
delay at coarse 7 spread by 1.73 ps in the sweep. The case stands on the
pending list as wire_loads_line_bench, with the analysis in the design note on
the doubled-wire table.

``make crossings`` (tools/corner_runs.py) runs each block's shortest bench once
outside sign-off at the crossings that the specification's ranges allow. The
line bench covers the select, the lines and the tile buffer, the loop bench's
detector threshold run covers the detectors and the decision registers, and a
start-up run covers the divider. The table below gives the main figures (run
XR, thermometer fine line, schematic).

=========================================  ============  ===============  ===============  ===============  ===============
Figure                                     Limit         ss, 0.665 V,     ff, 0.665 V,     ss, passives     ff, passives
                                                         -40 C            125 C            0.8              1.2
=========================================  ============  ===============  ===============  ===============  ===============
Line bench                                 runs          ran              ran              stopped after    ran
                                                                                           its figures
lock_range_3g2 / lock_range_5g0 (steps)    at least 1    4 / 6            3 / 5            4 / 6            2 / 4
Inner coarse span (ps)                                   356.4            247.4            349.1            221.5
fine_overlap (fine steps)                  at least 2    91               98               94               95
duty_capture_low / duty_capture_high (%)   45 / 55       38.72 / 59.46    39.52 / 58.56    36.70 / 60.67    41.67 / 57.17
glitch_free (runts)                        0             0                0                0                0
handoff_error (fine steps)                 at most 2     42.9 (missed)    35.5 (missed)    36.1 (missed)    39.8 (missed)
Delay per mV of supply (ps)                              1.05             0.56             0.87             0.43
Detector thresholds, rise / fall (ps)      0.5 (plan)    -0.96 / -1.33    +0.46 / +0.26    -0.37 / -0.09    +0.44 / +0.18
Divider ratio after start-up               8             8                8                8                8
=========================================  ============  ===============  ===============  ===============  ===============

Every row of the specification that these benches measure holds at every
crossing, and only the project's own handoff_error misses, as at the sign-off
corners. With low passives at ss the line bench printed every figure and then
stopped, because the rise delay at coarse 12 spread by 1.55 ps over its edges
in the sweep, against the 1 ps that the bench accepts. That case stands on the
pending list as crossing_line_bench. With the thermometer fine line the line
bench runs at slow and cold, where the current-starved line lost an edge, and
the fine span at fast and hot with low supply is 78 ps, where the
current-starved line's 48 ps left duty_capture_high at 54.38 %.

10 Fine line
============

The fine line is a chain of 16 digitally starved inverters with no analog node
and no register. Each side of a stage puts an always-on base device (5 fins,
slvt on the pull-up and rvt on the pull-down) and eight unit legs in parallel,
in series with the inverter device (18 and 15 LVT fins). The legs are graded
from two fins down to a stack of two one-fin devices in the order in which the
code turns them off, because each step grows as the side current falls, and
the grading holds the largest step within 1.8 times the smallest at every
corner. Line k of each code switches one leg of stage k mod 16 on the side that
carries its tile edge, so a move of any size switches only the legs between
the old and the new code. The line holds 546 BSIM-CMG instances.

The fine line records (``make fine-line-records``, run FR, schematic) met every
limit of the records. The circuits of commit d231313 are
those of the later commits too. The table below gives their figures. The
supply sensitivity of the whole path is in section 8.

=================================================  ===============  =============  ===============  =============
Figure                                             Limit            tt             ss               ff
=================================================  ===============  =============  ===============  =============
Span, rise / fall (ps)                                              75.5 / 75.2    101.6 / 103.4    60.8 / 60.7
Largest step, rise / fall (ps)                     1.0 (1.2 at ss)  0.71 / 0.71    1.00 / 1.09      0.58 / 0.60
Largest over smallest step, rise / fall            at most 2        1.47 / 1.60    1.53 / 1.75      1.57 / 1.77
Negative steps                                                      none           none             none
Insertion delay at codes 64/64, rise / fall (ps)                    184.1 / 182.8  254.3 / 251.5    140.3 / 139.5
Static current with no clock (nA)                                   38.9           1,070            2.3
Switching power at 5.0 GHz, codes 64/64 (uW)       250 (plan, tt)   155.5          137.5            188.8
Worst edge after a code change, beyond its         at most 1        0.37           0.90
settled places (nominal steps)
=================================================  ===============  =============  ===============  =============

The code changes are 63 to 64, 64 to 96 (a hand-off-sized move), and 64 to 60
and back, each at ten instants of a 5.0 GHz period, run at tt and ss only.
Over 20 fixed seeds of 15 mV
threshold offset on every fine-line device at tt, every step of either code
stays between +0.71 and +1.48 nominal steps (limit -0.5 to +2), and the span
within 2.6 % of nominal (limit 10 %). The worst seed is 16.

Run WS ran the loop bench at tt with every one of the top's 546 fine-line
devices offset as in seed 16 (schematic, the model without mismatch). It
settled in 116 cycles (limit 224) with 0.04 ps of skew, 0.74 ps of dither and
0.04 points of duty error, and each code ended on two values. Its skew settled
79 cycles after the step against the model's 72. The bench took 1,416 CPU
seconds. The run is kept as the lubin-edge record "Transistor loop with the
worst fine-line seed".

The records hold the duty capture's code pairs at ss, at 3.2 and 5.0 GHz with
45 and 55 % input. In the follower polarity the tile keeps the input duty with
the rise code at 0 and at 127. In the inverting one the tile high time moves
by a tenth of the period from the end of the rise code's span that reaches it
(rise 127 with fall 106 and rise 0 with fall 28 at 5.0 GHz, rise 127 with fall
91 and rise 0 with fall 43 at 3.2 GHz), each fall code from the ss delay law
of the same run. Every tile phase of all twelve pairs swings to within 5 % of
both rails, and the tile duty lands within 1.6 points of the duty sought (43.4
to 56.5 %). The distortion of the coarse line and the select, which the line
bench adds, is left out there. The extreme pairs rise 0 with fall 127 and rise
127 with fall 0, which no capture uses, leave no low phase of a 200 ps period
at ss (design note on the wide-pair collapse).

11 Controller layout
====================

The flow bench takes lubin_ctrl through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform asap7) from its RTL, with the design
configuration in flow/config.mk and the constraints in flow/lubin_ctrl.sdc.
ctl_clk is the 5.0 GHz reference divided by 8 (1,600 ps). The flow repairs and
reports the kit's slow and fast Liberty corners in one run, and the
constraints derate every delay by 5 % (0.95 early, 1.05 late) with 10 ps of
clock uncertainty. The flow builds the clock tree through the 14 clock gates.

Before the flow starts, the bench runs tspc_div8 and both decision_shift blocks
on transistors at ss and ff, with 1 fF on ctl_clk for the root of the
controller's clock tree and 1 fF on each word line, and takes the word
register's clock-to-output from those runs. The word inputs are then
constrained against ctl_clk at the controller's clock port, ahead of its tree,
so the hold check covers the tree's insertion delay between the word launch
and its capture. The table below gives the constraint of each port group.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Ports
     - Constraint
   * - word_rise, word_fall
     - Clock-to-output of decision_shift, latest at ss and earliest at ff,
       with its output edges
   * - reg_write, reg_addr, reg_wdata, freeze, dvfs_point, rst_n
     - 100 ps after ctl_clk (a flop of the port's master on the same clock),
       driven by a BUFx2
   * - reg_rdata, tile_hold, lock, loss_of_lock, out_of_range
     - A quarter period left to the tile, 1 fF
   * - pol, coarse, rise, fall, rise_t, fall_t, fall_enable
     - Settled within two 5.0 GHz reference periods of ctl_clk at the port,
       less 10 ps to the legs, 2 fF
   * - coarse against rise_t, fall_t and pol
     - Data checks in both directions (section 1)

The flow runs on LVT cells, and synthesis leaves out the kit's adder cells. On
the default RVT cells the synthesised controller had a register-to-register
path of 2.19 ns at the slow Liberty corner, and the repair after the clock tree
stopped on a half adder's second output (design note on the controller timing
at the slow Liberty corner). The bench fails when a report is missing or cannot
be read, when check_setup finds an unclocked pin or an unconstrained endpoint,
or when ctl_clk is missing from the report of the stage. When global routing
leaves negative slack, it prints that stage's slack and stops before detailed
routing.

The table below gives the flow figures of runs S24 beside the rows of section
3.1 and the areas of section 6 (routed layout). The arrival of each group of
line pins at the three Liberty corners is given in section 1.

===================================================  ===============
Figure                                               Value
===================================================  ===============
Smallest period of ctl_clk (ps)                      1,580.1
Word register clock-to-output, latest at ss /        82.2 / 33.1
earliest at ff (ps)
Wall time of the bench (s)                           1,432
===================================================  ===============

Beyond the cells of synthesis, the flow's logs of that run name 333 tap and end
cells, 406 tie cells and 348 port buffers. The clock tree and the timing repair
add buffers and inverters, while the floorplan removes 263 buffers, so the
counts of section 6 are given as the flow reports them rather than as a sum.
The flow's final report places the worst setup slack on the binary code output
rise[3] at the slow corner, and the worst hold slack on the removal check of
the reset synchronizer's release at the register rise[1] at the fast corner.
On the routed database of run FL, with the earlier controller, an OpenSTA run
with both corners loaded gave the words 18.4 ps of hold slack at the fast
corner and 384.7 ps of setup slack at the slow one.

The routed layout of run FL is shown in doc/plots/controller_layout.png
(routing layers M1 to M7), made by tools/layout_plot.py from its GDS. No DRC
of the KLayout deck and no LVS were run on either layout, and the flow's
``make lvs`` fails as installed.

12 From the model to transistors
================================

The loop was first closed on behavioural blocks and then moved to transistors
block by block, at tt from one preset (pol 0, coarse 4, rise 10, fall 3), with
the tracking-only controller that came before the calibrating one. The decks of
every step are kept under benches/steps/ and are written and run by
``make steps``. The table below gives the figures of run ST, one run of
``python3 tools/step_decks.py --run`` with the current-starved fine line. Step
1 is the model, step 4 the schematic, and steps 2 and 3 mix the two.

======  ===================================  =========  ========  =====  ======  ========  ========
Step    Transistor blocks                    Instances  Settling  Skew   Dither  Duty      Run time
                                                        (cycles)  (ps)   (ps)    (points)  (s)
======  ===================================  =========  ========  =====  ======  ========  ========
1       none (model)                         0          188       0.11   0.99    -0.10     55
2       select, lines, tile buffer           612        237       0.97   3.79    -0.02     655
3       step 2 and detector clocks, sense    682        213       -0.94  1.88    0.33      717
        flops
4       the whole analog top                 1,090      213       -0.12  2.80    -0.08     1,319
======  ===================================  =========  ========  =====  ======  ========  ========

In steps 1 to 3 the detectors, or the registers and the divider, were XSPICE
blocks with explicit 1 ps or 0.5 ps delays. These figures were not taken again
with the calibrating controller. The decks are now written for the thermometer
fine line (preset pol 0, coarse 8, rise 61, fall 65), with the routed code
latency of tt and the model's detector samplers (commit ae0fcca), and no run
of them in that form is recorded.

13 Sign-off runs and simulation cost
====================================

The benches of the sign-off are loop, line, model, jitter and mismatch, which
run at every corner, and power, flow and logic, which run at no corner (power
runs the typical corner, the only one of its rows). Each bench at each corner runs as its own job, one job a
core (``signoff run -j`` takes the core count), the flow bench runs the stock
flow on two threads, and the power bench runs up to four ngspice decks side by
side. The jobs share the machine, so their times are inflated by a varying
amount.

Run C27, the whole ``.ci/run`` of commit 4f5ab48 with an empty HOME, took 74.0
minutes of wall time on eight cores (4,443 s) against the project's limit of
80 minutes, and 430.5 CPU-minutes (user 420.9, system 9.6). Its 516 tests
passed, the main sign-off took 3,429 s and ended SIGNOFF OPEN with 28 of 29
items of the specification passing and every failure on the pending list, and
all four planted faults were caught in 890 s. The table below gives the CPU
time of each bench at each corner in seconds, from run C27, with that of run
C26, the whole run of commit 1d98e9c (66.6 minutes and 411.9 CPU-minutes), in
brackets.

=========  ===============  ===============  ===============  =====
Bench      tt               ss               ff               Plan
=========  ===============  ===============  ===============  =====
loop       2,068 (2,124)    2,035 (2,072)    2,188 (2,245)    1,800
model      1,561 (1,200)    1,497 (1,189)    1,616 (1,249)    600
line       1,118 (1,107)    1,094 (1,103)    1,121 (1,136)    480
jitter     378 (408)        346 (319)        350 (346)        300
mismatch   213 (215)        232 (229)        226 (224)        300
=========  ===============  ===============  ===============  =====

The model bench took 26 to 30 % more CPU time than in run C26, because its
reset and first-visit windows grew from 1,100 and 1,024 to 1,660 and 1,600
reference cycles for the period check; the other benches stayed within 10 %.
In run C27 the power bench took 2,875 CPU seconds and 1,764 s of wall time at
tt, the flow bench 1,461 s and the logic bench 203 s (1,071 s and 207 s in run
C26). The loop, model, line and jitter benches miss their plans
(loop_bench_time, model_bench_time, line_bench_time, jitter_bench_time). The
table
below gives the CPU time of run C24, the whole run of commit b13d364, which
took 76.2 minutes and 466.7 CPU-minutes.

=========  ========  ========  ========  =====
Bench      tt        ss        ff        Plan
=========  ========  ========  ========  =====
loop       2,084     2,020     2,228     1,800
model      876       882       941       600
line       1,246     1,229     1,247     480
jitter     434       402       432       300
mismatch   198       209       191       300
=========  ========  ========  ========  =====

In run C24 the power bench took 3,290 CPU seconds and 1,750 s of wall time at
tt, and the logic bench 102 s. The figures below are those of run JB, the
whole run of commit 4bffd35, and of the earlier whole runs.

Run JB, with an empty HOME, took 54.1 minutes of wall time on eight cores
against the project's limit of 80 minutes, and 347.1 CPU-minutes (user 341.7,
system 5.5). It ended SIGNOFF OPEN with 23 of 26 items of the specification
passing and every failure on the pending list, and all four planted faults were
caught in 967 s of wall time, the detector fault on duty_55, its target then.
The main sign-off took 2,214 s. Run CI took 61.8 minutes and 395.6 CPU-minutes.
The earlier aim of 150 CPU-minutes was replaced by the wall-time limit of 80
minutes on eight cores. The eight attempts on the CPU time and their analysis
are in the lubin-edge run record "Attempts on the CI time".

The table below gives the CPU time of each bench at each corner in seconds,
from run JB, with that of run CI in brackets. The jitter bench first ran in
run JB.

=========  ===============  ===============  ===============  =====
Bench      tt               ss               ff               Plan
=========  ===============  ===============  ===============  =====
loop       1,631 (1,962)    1,603 (1,897)    1,771 (2,100)    1,800
model      547 (656)        526 (611)        554 (625)        600
line       1,029 (1,240)    1,006 (1,228)    1,035 (1,247)    480
jitter     318              301              322              300
mismatch   165 (199)        173 (207)        165 (190)        300
=========  ===============  ===============  ===============  =====

The jitter bench took 254, 252 and 237 s of wall time. In run JB the power bench
took 1,351 s of wall time and 2,600 CPU seconds at tt (section 7 gives those of
runs S24), the flow bench 1,157 s of wall time and the logic bench 62 s. The
configuration lists the benches longest first, but sign-off starts the benches
that run at every corner before those that run at none, so the power and flow
benches start about 15 minutes into the run. In the fault runs, the line fault
reruns the line bench and the detector fault the mismatch bench at the three
corners side by side, and the layout fault reruns the flow bench up to global
routing. The line bench misses its plan (line_bench_time), and the jitter bench
misses its plan by up to 22 s (jitter_bench_time). The loop and model benches
met their plans in run JB and missed them in run CI, so their margin depends on
the load of the machine.

The table below gives the times of runs S24, in which each bench ran alone.
The model bench now runs at a 0.5 ps largest step and misses its plan at
every corner (model_bench_time). The loop bench exceeds its plan at ff.

=========================================  ============  ============  ============  =====
Bench, runs S24                            tt            ss            ff            Plan
=========================================  ============  ============  ============  =====
Loop, CPU seconds                          1,765         1,699         1,910         1,800
Loop, transistor loop (s of wall time)     1,419         1,345         1,521
Model, CPU seconds                         853           842           867           600
Model, wall time (s)                       500           489           487
=========================================  ============  ============  ============  =====

In runs S24 the power bench took 2,719 CPU seconds and 1,346 s of wall time
at tt, the flow bench 1,432 s of wall time and the logic bench 81 s.

The table below gives the times of the earlier runs, in CPU seconds unless the
line says otherwise. The loop, model and line figures come from run C8, and the
mismatch figures from the sign-off run of commit e6e6dcc.

======================================================  =====  =====  =====
Bench or part                                           tt     ss     ff
======================================================  =====  =====  =====
Loop bench, whole                                       1,361  1,328  1,469
Loop bench, line table and detector thresholds          267    265    275
Loop bench, transistor loop (s of wall time, beside     1,214  1,175  1,266
other jobs)
Model bench, whole                                      488    468    481
Model bench, transistor table and detector runs         186    186    183
Line bench, whole                                       859    845    872
Mismatch bench, whole                                   243    249    219
======================================================  =====  =====  =====

Four planted faults each rerun a bench on a patched copy, and runs C24 to C27
caught all four. The table below gives each fault with the figures of its own
recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 22 12 38 28

   * - Fault
     - Bench
     - Slip and the row that must fail
     - Recorded run
   * - layout_port_output_budget
     - flow
     - The register port's outputs get the whole period as external delay
       instead of a quarter. Global routing then leaves negative setup slack,
       and the bench stops before detailed routing and fails flow_setup.
     - Run C27 gave -512.9 ps, run C26 -522.4 ps, run C25 -493.6 ps and run
       C24 -504.2 ps. A run
       of the bench on a patched copy on 2026-12-23 gave -529.1 ps in 281 s.
   * - logic_early_pol_flip
     - logic
     - A reload flips pol before the fall code has reached the rise code, and
       the DR5 case fails.
     - Runs JB and C24 to C27, one failure
   * - circuit_line_pmos_base
     - line, every corner
     - A 15-fin PMOS base in every fine stage shrinks the fine span and must
       fail duty_capture_high.
     - Runs C25 to C27 gave 53.13 to 53.54 % for duty_capture_high and run
       C24 53.12 to 53.55 %. A run of it at ff gave 45.5 % and 53.1 % for the
       two capture rows.
   * - circuit_detector_pull_up_instance
     - mismatch, every corner
     - One of the four parallel pull-ups of the tile pass branch's middle
       stage is left out, which moves the fall detector's threshold, and
       fall_offset must fail.
     - Caught in runs C25 to C27 at ss with 4.342 ps (mean -1.93 ps, sigma
       0.80 ps), against 2.776 ps without the fault. It replaced
       circuit_detector_sense_fins, which failed lock_time_5g0 on the model
       bench at every corner in run C24 and leaves fall_offset met with the
       parallel instances (design note on the target of the detector fault).

Other make targets record figures outside CI. The table below lists them with
the time of their recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Target
     - What it runs
     - Time
   * - ``make synth``
     - Cells, flip-flops, clock gates and area of the mapped controller
       (section 3.7)
     -
   * - ``make flow``
     - The flow bench outside sign-off, in build/flow
     - About 18 minutes on two threads
   * - ``make layout-plot``
     - The picture of the routed controller from the last ``make flow``
     -
   * - ``make reset-test``
     - The Icarus reset test that the logic bench also runs
     -
   * - ``make line-fit``
     - The fast- and slow-corner line laws of the logic bench
     - 14 minutes at ff and 11 at ss on three threads (2026-12-25)
   * - ``make fine-line-records``
     - The fine line records at tt, ss and ff (run FR, section 10)
     - 146 CPU-minutes in run FR, 93 of them in the 20 mismatch seeds. 23
       minutes with RECORD_JOBS=7 and about 50 on the default three threads
   * - ``make worst-seed-loop``
     - The transistor loop at tt with the worst seed of those records (run
       WS, section 10)
     - Section 10
   * - ``make detector-records``
     - The detector thresholds over three tile loads (run DT, section 4)
     - About 14 CPU-minutes
   * - ``make crossings``
     - The crossings (run XR, section 9)
     - About 67 CPU-minutes in run XR
   * - ``make wire-loads``
     - The doubled wire loads (run WL, section 9)
     - About 80 CPU-minutes in run WL
   * - ``make steps``
     - The steps from the model to transistors (run ST, section 12)
     -
   * - ``make plots``
     - The plots of doc/plots, by tools/plots.py
     -

14 Comparison with the reference article
========================================

The article "A Fast-Lock Low-Jitter DLL with Double Edge Synchronization in
0.18 μm CMOS Technology" (S. Mohammadi Mohaghegh and R. Sabbaghi-Nadooshan,
2013) summarises its results in section 3, Table 1. The table below sets its
figures against those of this design. Its figures are simulations in a 0.18 um
CMOS process at 1.8 V, and those of this design are pre-layout simulations on
the predictive ASAP7 kit, so the comparison shows scale and approach only.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Figure
     - Reference article
     - lubin-edge
   * - Process
     - 0.18 um CMOS
     - ASAP7 7 nm FinFET, predictive kit, pre-layout
   * - Supply
     - 1.8 V
     - 0.7 V, 0.665 to 0.735 V over the corners
   * - Frequency range
     - 0.75 to 1 GHz
     - 3.2 to 5.0 GHz
   * - Power
     - 3.4 mW at 1 GHz (2.2 mW at 750 MHz in the text of section 3)
     - 0.981 mW at 5.0 GHz at tt with the controller and the 40 fF tile load,
       0.530 mW of it in the analog blocks (schematic, run C27)
   * - RMS jitter
     - 0.468 ps at 1 GHz
     - 0.225 to 0.637 ps rms at 5.0 GHz over the corners, an estimate from
       .noise and the edge slopes of the schematic (run JB). The dither of
       0.64 to 0.97 ps peak to peak (schematic, run C27) comes from
       noiseless runs and is not random jitter.
   * - Duty correction
     - Duty-cycle error within 0.9 points over its range, double-edge
     - Duty error +0.07 to +0.38 points at 45 % input (schematic, run C27)
       and +0.15 to +0.63 points at 55 % input at 3.2, 4.0 and 5.0 GHz
       (model, run C27). The fall code restores input duties from 41.44 to
       57.22 % at the worst corner (schematic code law, run C27).
   * - Lock time
     - Under 20 ns
     - From reset 907 to 1,035 reference cycles (model, run C27), 181 to
       202 ns at 5.0 GHz and 308 to 323 ns at 3.2 GHz, including the period
       check, the coarse search and the step counts. Relock from stored codes
       101 to 109 cycles (model, run C27). From reset with codes preset 20 ps
       off, the transistor loop settles in 133 to 164 cycles, 27 to 33 ns
       (schematic, run C27).

The article's analog loop locks faster. This design's digital loop spends most
of its lock time on the period check, the coarse search in both polarities
and counting the coarse step, and it stores the codes of each DVFS point so
that a frequency change relocks in about a tenth of that time.

15 Open items
=============

The items below stand on the pending list after run C27. No release is cut
while a row of the specification stands there.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - handoff_error
     - A hand-off moves tile edges by 37 to 42 fine steps against 2 at every
       corner, because the code change meets edges already in the lines. The
       change must travel behind the boundary edge, which comes after every
       row of the specification.
   * - loop_overshoot
     - The loop's peak skew after its first crossing of zero is 4.20 ps at tt
       and 3.83 ps at ff on transistors (model 4.25 and 3.97 ps), against the
       aim of 0.5 ps inside the 4 ps band, which only ss keeps (section 3.4).
   * - model_code_delay
     - The model's law at the codes that the loop holds differs from the
       transistor line's delay by up to 0.31 ps against the aim of 0.2 ps
       (section 3.4).
   * - fall_decision_settling
     - With the parallel instances, 106 of the mismatch bench's 240 fall
       bisection tests at ss are still undecided a whole cycle after the
       clock, against 2 before. The loop meets every row, but no bench checks
       the decision register's settling margin.
   * - fallback_detector_power
     - In the fallback mode the detectors draw 113.6 uW against 105.8 uW in
       the double-edge mode, where the plan has the fallback mode save the
       falling detector's evaluation. The cause has not been found.
   * - detector_offset
     - The detectors' systematic offsets followed the tile load by up to
       3.6 ps at ss against the plan's 0.5 ps in the records of the design
       before the parallel instances, which were not run again.
   * - controller_power
     - The controller and its clock tree draw 451 uW at tt against the plan's
       250 uW (run C27). The row power is met at 0.981 mW.
   * - controller_cells
     - Synthesis gives 2,765 cells with 531 flip-flops and 14 clock gates
       against the plan's 800, and the flow places 5,306 with taps, ties and
       buffers (run C27).
   * - drift_reach
     - From some locks the line cannot follow the supply and temperature
       ranges together at ff, by analysis of the line's range at 3.2 GHz.
       Every lock follows the supply range alone (section 8).
   * - jitter_bench_time
     - The jitter bench took 346 to 378 CPU seconds a corner in run C27
       against the plan's 300.
   * - line_bench_time
     - The line bench took 1,094 to 1,121 CPU seconds a corner in run C27
       against the plan's 480.
   * - model_bench_time
     - The model bench took 1,497 to 1,616 CPU seconds a corner in run C27
       against the plan's 600, because its loops run at the 0.5 ps largest
       step that the detector samplers need, over windows that the period
       check lengthened.
   * - loop_bench_time
     - The loop bench took 2,035 to 2,188 CPU seconds a corner in run C27
       against the plan's 1,800 (section 13).
   * - wire_loads_line_bench
     - With doubled wires at ss the line bench stops twice, at its 5.0 GHz spot
       and at the hand-off down from coarse 3, which loses a tile pulse. Every
       other line figure and every loop row holds.
   * - crossing_line_bench
     - At ss with passives at 0.8 the line bench prints every figure and then
       stops on a 1.55 ps spread of one sweep delay.
   * - duty_capture_spot
     - The transistor spot runs at the capture limits leave the tile duty up
       to 1.96 points from the input at ss, so the capture rows rest on the
       code law.
   * - model_rows_source
     - Sign-off's table marks the model bench's rows as met on the schematic,
       because that bench is given the schematic netlist. They are model
       figures, as this datasheet gives them.
   * - flow_word_hold_fault
     - The planted fault that takes the word inputs' minimum delay from the
       slow-corner run in place of the fast one, so that flow_hold must fail
       on the word transfer, is not built yet (lubin-edge design review,
       F22).

The stretch row rise_offset is missed at ss by 0.03 ps (3.026 ps) and takes no
pending entry, because a stretch row gates nothing.
