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
     - No lock point in the inner span of either polarity, or a locked code
       held at an end with no coarse move left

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
   * - Mismatch
     - Threshold offset of 15 mV sigma on every device, untrimmed
   * - Crossings run outside sign-off
     - ss at -40 C, ff at 0.665 V and 125 C, and each process with the
       passives of the other (section 9)

3 Performance
=============

The figures of this section come from the runs below. A source of schematic
means a transistor bench of the blocks as SPICE, model means the behavioural
loop (Verilog-A lines fitted to transistor tables of the same corner, XSPICE
detectors and divider, the controller under d_cosim), and estimate means a
figure computed from simulated ones.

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
       bench folder of run CI
     - Circuit checksums equal to those of runs CI, WL and XR

The sign-off table of run CI marks the model bench's rows as met on the
schematic, the netlist that the bench was given. Those figures come from the
behavioural loop, and they are given below as model figures.

3.1 Double-edge mode
--------------------

The table below gives every row of the specification in the double-edge mode,
with the project's own handoff_error row at its end. A blank cell marks a
corner that the row does not hold. Every figure comes from run CI.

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
     - schematic, line bench
   * - lock_range_5g0
     - at least 1 coarse step
     - 5
     - 6
     - 4
     - schematic, line bench
   * - fine_overlap
     - at least 2 fine steps
     - 96
     - 90
     - 98
     - schematic, line bench
   * - duty_capture_low
     - at most 45 %
     - 39.83
     - 37.00
     - 41.44
     - schematic, line bench, from the swept code law
   * - duty_capture_high
     - at least 55 %
     - 58.42
     - 60.35
     - 57.22
     - schematic, line bench, from the swept code law
   * - glitch_free
     - 0 runt pulses
     - 0
     - 0
     - 0
     - schematic, line bench
   * - lock_tt
     - at most 224 cycles
     - 116
     -
     -
     - schematic, loop bench
   * - lock
     - at most 224 cycles
     - 116
     - 140
     - 170
     - schematic, loop bench
   * - skew
     - -4 to 4 ps
     - 0.246
     - -2.359
     - 1.409
     - schematic, loop bench
   * - dither
     - at most 4 ps peak to peak
     - 0.673
     - 0.770
     - 0.550
     - schematic, loop bench
   * - duty_45
     - -1.5 to 1.5 points
     - -0.212
     - 0.251
     - -0.303
     - schematic, loop bench
   * - model_agreement
     - at most 20 %
     - 8.86
     - 32.39 (missed)
     - 20.00
     - model against schematic, loop bench
   * - fall_offset
     - at most 3 ps
     - 2.565
     - 5.423 (missed)
     - 2.386
     - schematic, mismatch bench, 40 seeds
   * - rise_offset (stretch)
     - at most 3 ps
     - 2.786
     - 6.140 (missed)
     - 3.022 (missed)
     - schematic, mismatch bench, 40 seeds
   * - lock_time_3g2
     - at most 2,048 cycles
     - 749
     - 613
     - 781
     - model, model bench
   * - lock_time_5g0
     - at most 2,048 cycles
     - 725
     - 605
     - 621
     - model, model bench
   * - relock
     - at most 256 cycles
     - 125
     - 101
     - 125
     - model, model bench
   * - duty_55
     - -1.5 to 1.5 points
     - -0.4265
     - 0.6098
     - -0.5537
     - model, model bench
   * - fallback_lock
     - at most 2,048 cycles
     - 621
     - 605
     - 589
     - model, model bench, a fallback row (section 3.2)
   * - power
     - at most 1.5 mW
     - 0.9992
     -
     -
     - schematic, power bench, controller on kit cells
   * - power_ratio (stretch)
     - at most 1.15
     - 1.1449
     -
     -
     - schematic, power bench
   * - random_jitter (stretch)
     - at most 0.8 ps rms
     - 0.460
     - 0.637
     - 0.225
     - estimate from .noise and the edge slopes of the schematic, jitter
       bench, run JB (section 3.3)
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - RTL, logic bench, 37 cases with two listed misses
   * - logic_out_of_range
     - flag raised
     - 1
     -
     -
     - RTL, logic bench at 2.5 GHz with the ff line law
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - RTL, Icarus reset test
   * - flow_routing
     - 0 violations
     - 0
     -
     -
     - routed controller, stock OpenROAD flow
   * - flow_setup
     - at least 0 ps
     - 38.9
     -
     -
     - routed controller, slow and fast Liberty, 5 % derate
   * - flow_hold
     - at least 0 ps
     - 8.4
     -
     -
     - routed controller, slow and fast Liberty, 5 % derate
   * - handoff_error (project)
     - at most 2 fine steps
     - 38.87 (missed)
     - 41.72 (missed)
     - 37.26 (missed)
     - schematic, line bench (section 5)

Four rows miss, one of them a stretch row and one the project's own.
model_agreement misses at ss, where the transistor loop's skew
settles 71 cycles after the step against the model's 94, while the figure that
also waits for the duty agrees within 1.05 %. fall_offset misses at ss, where
both detectors' mean offset is about -2 ps (section 4). The stretch row
rise_offset misses at ss and, by 0.02 ps, at ff. handoff_error misses at every
corner (section 5). The duty capture rows rest on the code law of the fine
sweep, because the transistor spot runs at the capture limits leave the tile
duty up to 1.47, 1.96 and 1.72 points (tt, ss, ff) from the input duty.

3.2 Fallback mode
-----------------

The table below gives the same rows in the fallback mode. The fallback figures
come from the model bench of run CI, which locks from reset at 3.2 and then at
5.0 GHz with a 50 % input and the mode written to 1, and from the power bench.
Where a row has no fallback measurement, the table says so.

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
     - Not run in the fallback mode. The glitch runs of run CI include one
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
     - 605
     - 605
     - 589
     - model, model bench
   * - lock_time_5g0 (fallback lock from reset at 5.0 GHz)
     - 621
     - 605
     - 589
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
     - 621
     - 605
     - 589
     - model, model bench, worse of 3.2 and 5.0 GHz
   * - power (mW)
     - 0.8727
     -
     -
     - schematic, power bench
   * - power_ratio (stretch)
     - 1.1449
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
       fallback_low_end_then_double, mode_change_while_locked and
       mode_change_during_reload pass.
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
   * - handoff_error (project)
     -
     -
     -
     - Not run in the fallback mode.

The model bench also prints the duty error of its fallback runs, and writes
the mean skew of each locked window to its segment record. Both are model
figures of run CI at a 50 % input, not rows of the specification.

=================================  =======  =======  =======
Fallback figure (model, run CI)    tt       ss       ff
=================================  =======  =======  =======
Duty error at 3.2 GHz (points)     -0.006   0.456    -0.432
Duty error at 5.0 GHz (points)     -0.081   0.494    -0.505
Mean skew at 3.2 GHz (ps)          -0.14    -2.16    1.99
Mean skew at 5.0 GHz (ps)          -0.42    -2.75    1.30
Select polarity at 3.2 / 5.0 GHz   0 / 1    0 / 0    0 / 0
Runt pulses in the fallback run    0        0        0
=================================  =======  =======  =======

Note that every fallback figure of the model bench stands under the open item
model_fallback_mode_write. The bench's fallback sequence writes the mode at the
third controller edge after rst_n rises, while the controller's reset
synchronizer still holds its registers, and the same write in the power bench's
RTL testbench leaves the mode at 0. The model's fallback runs may therefore
have tracked both edges, and fallback_lock may have been measured in the
double-edge mode. The duty errors above agree with that reading. With the fall
code equal to the rise code the tile duty would carry the chain's own
distortion. The line bench of run CI gives it at 5.0 GHz as -1.9 to -2.1 ps
in pol 0 over the corners (about -1 point) and -5.7 ps in pol 1 at tt (about
-2.9 points), while the fallback runs land within 0.51 points of the input
duty, the tt run at 5.0 GHz in pol 1 among them.

3.3 Random jitter
-----------------

The stretch row random_jitter (at most 0.8 ps rms at 5.0 GHz) is an estimate,
because ngspice has no periodic noise analysis and its devices are silent in a
transient. Each stage that carries the tile edge, from the ref pin through the
select, both lines and the tile buffer, is copied at the bias that a
transient of the path gives it when its output crosses half the supply. Its
output noise is integrated over the band by .noise on the sparse solver and
divided by the output slope at the crossing, and the stages add in
quadrature. The band starts at the loop's tracking bandwidth, the fine step at
the lock code over 2 pi times 2 ps of wander times the 16 reference periods
between moves of the settled gear, and it ends at 10 THz, at least 100 times
the fastest stage pole. The table below gives the figures of run JB.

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
   * - Flicker part (ps rms)
     - 0.026
     - 0.030
     - 0.015
   * - ref_select, coarse_line, fine_line, tile_buffer (ps rms)
     - 0.158, 0.343, 0.242, 0.100
     - 0.261, 0.403, 0.383, 0.167
     - 0.101, 0.126, 0.145, 0.059
   * - Band, tracking bandwidth to upper end
     - 15.2 MHz to 10 THz
     - 19.4 MHz to 10 THz
     - 11.0 MHz to 10 THz
   * - Supply (ps rms per mV rms)
     - 0.68
     - 0.71
     - 0.28
   * - Lock codes, coarse, rise, fall
     - 9, 64, 67
     - 3, 61, 65
     - 2, 52, 57
   * - Fine stage 8 from 24 charge kicks, against the first estimate
       (fs rms, thermal)
     - 41.9, 50.4
     - 72.1, 81.1
     - 24.4, 31.4

The three largest single sources are the NMOS of ref_select's output stage and
the two NMOS of the first coarse unit's return NAND (0.16, 0.15 and 0.15 ps rms
at ss), the stages with the slowest edges. In each run kT/C of 1 fF came out
within 0.2 % of its value at the corner's temperature, and the drain noise of
a 4-fin device came out at 0.93 to 1.11 times 4kTgm. The dither row gives the
edge wander of noiseless transistor runs, which holds no random jitter.
doc/plots/jitter_by_source.png plots the figures by source.

4 Static skew and duty with the detector offsets
================================================

The transistor loop runs with nominal devices, so its skew and duty carry each
detector's systematic threshold but no mismatch. The mismatch bench draws a
threshold offset of 15 mV sigma for every device of detector_clocks and both
sense_flops over 40 fixed seeds and bisects each detector's offset. The table
below gives its mean and sigma beside the nominal thresholds that the loop
bench measured, all from run CI, schematic and untrimmed.

=========  ===============  ===============  ====================
Corner     Rise mean/sigma  Fall mean/sigma  Nominal rise/fall
           (ps)             (ps)             (ps, loop bench)
=========  ===============  ===============  ====================
tt         +0.17 / 0.87     -0.27 / 0.77     +0.19 / -0.07
ss         -2.21 / 1.31     -2.04 / 1.13     -2.17 / -1.66
ff         +1.25 / 0.59     +0.85 / 0.51     +1.03 / +0.96
=========  ===============  ===============  ====================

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
from run CI (loop and mismatch benches, schematic).

======  =======  =========  =======  =======  ========  ========  =======  =======
Corner  Skew     3 sigma_r  Skew     Skew     Duty_45   Spread    Duty     Duty
        (ps)     (ps)       quadr.   linear   (points)  (points)  quadr.   linear
======  =======  =========  =======  =======  ========  ========  =======  =======
tt      0.246    2.61       2.62     2.86     -0.212    1.74      1.75     1.95
ss      -2.359   3.94       4.59     6.29     0.251     2.60      2.61     2.85
ff      1.409    1.78       2.27     3.18     -0.303    1.18      1.21     1.48
======  =======  =========  =======  =======  ========  ========  =======  =======

With 3-sigma detector offsets the skew estimate stays within 4 ps at tt and ff
and exceeds it at ss (4.59 ps). The duty estimate exceeds 1.5 points at tt
(1.75) and ss (2.61) and stays within it at ff (1.21). The rows skew and
duty_45 judge the nominal loop alone, and both are met there.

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
run CI (LVT cells, 48 % utilization). No DRC and no LVS were run on that
layout. The table below gives the output of tools/area.py (run AE).

===================================  ===========  ==========================
Figure                               Value        Source
===================================  ===========  ==========================
BSIM-CMG devices of the analog top   1,506        circuits, run AE
Fins                                 3,065        circuits, run AE
ref_select (um2)                     0.286        estimate
coarse_line (um2)                    3.674        estimate
fine_line (um2)                      5.208        estimate
tile_buffer (um2)                    0.703        estimate
detector_clocks (um2)                0.274        estimate
sense_flop, two (um2)                0.408        estimate
decision_shift, two (um2)            2.531        estimate
tspc_div8 (um2)                      0.245        estimate
Analog device area (um2)             13.33        estimate
Placement and routing factor         2            estimate
Analog area (um2)                    26.7         estimate
Controller cell area (um2)           616.0        flow report, run CI
Controller core area (um2)           1,277.9      flow report, run CI
Controller die (um2)                 1,594.2      flow report, run CI
Total, analog and controller die     1,620.8      estimate
===================================  ===========  ==========================

The controller takes almost all of the area. The table below splits its
cell area by the classes of the flow's final report (run CI).

=======================================  =======  ==========
Cell class                               Cells    Area (um2)
=======================================  =======  ==========
Multi-input gates                        2,693    288.2
Flip-flops                               510      191.5
Timing repair buffers                    822      60.6
Clock tree buffers and inverters         153      31.8
Tie cells                                401      17.5
Inverters                                292      13.0
Tap cells                                331      9.7
Clock gates                              14       3.7
Total, fill left out                     5,216    616.0
=======================================  =======  ==========

``make synth`` gives 2,640 cells and 411.9 um2 for the mapped controller on the
slow-corner LVT Liberty (run of 2026-12-23), before the flow's own synthesis,
placement and repair.

7 Power by block
================

The power bench runs two transistor decks at tt, 5.0 GHz and 45 % input from
one supply value, with a supply source for each block, averaged over four
controller cycles in which each fine code moves once up and once down. The
analog deck holds the analog top at its lock codes (pol 0, coarse 9, rise 64,
fall 67) with the 40 fF tile load. The controller deck holds the synthesised
controller on the kit's cells behind a fixed tree of kit buffers, started from
its gate-level state at lock. The table below gives the power of each block
from run CI (schematic). The signoff sim run of the power bench on 2026-12-24
gave the same figures.

============================================  ==========  ===========  ==========
Block                                         Plan (uW)   Double-edge  Fallback
                                                          (uW)         (uW)
============================================  ==========  ===========  ==========
fine_line                                     250         156.0        156.0
coarse_line                                   200         83.4         83.4
ref_select                                    40 (1)      9.7          9.7
tile_buffer and 40 fF                         300         167.1        167.1
detector_clocks, sense_flops, decision_shift  150 (1)     108.5        90.4
tspc_div8, driving the tree's root            30          7.4          7.4
Moving code lines, gate charge                            below 0.1    below 0.1
Clock tree of the controller                  250 (2)     83.7         83.7
lubin_ctrl, 2,640 cells                       250 (2)     383.4        275.1
Total (mW)                                    1.5 (row)   0.999        0.873
============================================  ==========  ===========  ==========

(1) The plan holds 40 uW for ref_select and detector_clocks together, and 150
uW for the two detectors with their shift registers. (2) The plan holds 250 uW
for the controller and its clock tree together.

The row power is met with 0.50 mW to spare, and power_ratio is 1.145 against
1.15. The analog blocks draw 0.532 mW and stay under their plan. The
controller and its tree draw 0.467 mW against the plan's 0.25 mW, which stands
on the pending list. The fallback mode saves 108 uW in the controller and 18
uW in the falling detector. The controller's power was not split into
flip-flops, logic and wiring.

8 Supply sensitivity
====================

The table below gives the tile rising-edge delay added per mV of supply drop
at mid codes, from a 1 % drop at 5.0 GHz (line bench, run CI), and the whole
path's figure from the fine line records at codes 64/64 (run FR), both
schematic. The last line is the jitter bench's, for a 10 mV lower supply on
the path at the lock codes (run JB).

========================================================  =======  =======  =======
Figure                                                    tt       ss       ff
========================================================  =======  =======  =======
Delay per mV, line bench delay_per_mv_ps (ps per mV)      0.636    0.958    0.384
Delay per mV, whole path, rise / fall (ps per mV, FR)     0.63 /   0.95 /   0.39 /
                                                          0.64     0.96     0.40
Jitter per mV rms of supply noise (ps rms per mV, JB)      0.68     0.71     0.28
========================================================  =======  =======  =======

Supply noise above the tracking bandwidth reaches the tile edge through the
same sensitivity, so 1 mV rms of it adds about as much as the whole random
part. At the crossings of run XR the line bench gives 1.05 ps per mV at ss and
-40 C, and 1.15 ps per mV at ss with doubled wires (run WL).

The loop tracks slow supply drift. loss_of_lock is set at the 16th one-way
move since the last reversal, so a drift that moves the tile edge by more than
about 16 fine steps before the loop reverses (about 10 ps at tt, an estimate
from the mean fine step) is flagged rather than tracked silently. The logic
bench cases one_way_run_under_limit and one_way_run_over_limit hold that
count (run CI, RTL).

9 Doubled wire loads and crossings
==================================

Nothing analog is drawn on this kit, so the layout step is a run at the slow
corner with every wire load doubled (wire_scale = 2). The table below gives
the line bench, the detector threshold run and the loop bench at ss with the
wires as drawn and doubled (run WL, schematic, with the loop's model figures
from the behavioural loop).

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
tile edge slows, and the duty error grows by 0.3 points. The coarse step grows
by 41 %, so the range margin grows and the fine overlap shrinks to 78 codes.
The line bench did not finish cleanly with doubled wires. Its 5.0 GHz spot at
coarse 16 meets the move to code 17 inside the line, and its hand-off down
from coarse 3 lost a tile pulse (a missing cycle, no runt), so handoff_error
and the runt total were not printed. Every runt group that ran printed 0.

The crossings that the specification's ranges allow were run once outside
sign-off with each block's shortest bench. The table below gives the main
figures (run XR, schematic).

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
Detector thresholds, rise / fall (ps)                    -0.96 / -1.33    +0.46 / +0.26    -0.37 / -0.09    +0.44 / +0.18
Divider ratio after start-up               8             8                8                8                8
=========================================  ============  ===============  ===============  ===============  ===============

Every row of the specification that these benches measure holds at every
crossing, and only the project's own handoff_error misses, as at the sign-off
corners. With low passives at ss the line bench printed every figure and then
stopped, because the rise delay at coarse 12 spread by 1.55 ps over its edges
in the sweep, against the 1 ps that the bench accepts.

10 Comparison with the reference article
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
     - 0.999 mW at 5.0 GHz at tt with the controller and the 40 fF tile load,
       0.532 mW of it in the analog blocks (schematic, run CI)
   * - RMS jitter
     - 0.468 ps at 1 GHz
     - 0.225 to 0.637 ps rms at 5.0 GHz over the corners, an estimate from
       .noise and the edge slopes of the schematic (run JB). The dither of
       0.55 to 0.77 ps peak to peak comes from noiseless runs and is not
       random jitter.
   * - Duty correction
     - Duty-cycle error within 0.9 points over its range, double-edge
     - Duty error -0.30 to +0.25 points at 45 % input (schematic, run CI) and
       -0.55 to +0.61 points at 55 % input at 3.2, 4.0 and 5.0 GHz (model,
       run CI). The fall code restores input duties from 41.44 to 57.22 % at
       the worst corner (schematic code law, run CI).
   * - Lock time
     - Under 20 ns
     - From reset 605 to 781 reference cycles (model, run CI), 121 to 145 ns
       at 5.0 GHz and 192 to 244 ns at 3.2 GHz, including the coarse search
       and the step counts. Relock from stored codes 101 to 125 cycles
       (model). From 20 ps off, the transistor loop settles in 116 to 170
       cycles, 23 to 34 ns (schematic).

The article's analog loop locks faster. This design's digital loop spends most
of its lock time on the coarse search in both polarities and on counting the
coarse step, and it stores the codes of each DVFS point so that a frequency
change relocks in about a sixth of that time.

11 Open items
=============

The items below stand on the pending list after run JB. No release is cut
while a row of the specification stands there.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - model_agreement
     - The model's skew settles 32.4 % later than the transistor loop's at ss,
       against 20 %. It agrees at tt and ff, and at ss within 1.1 % once the
       duty is counted too.
   * - handoff_error
     - A hand-off moves tile edges by 37 to 42 fine steps against 2 at every
       corner, because the code change meets edges already in the lines. The
       change must travel behind the boundary edge, which comes after every
       row of the specification.
   * - fall_offset
     - The falling detector's offset is 5.42 ps (mean plus three sigma) at ss
       against 3 ps, untrimmed.
   * - detector_offset
     - The detectors' systematic offsets follow the tile load by up to 3.6 ps
       at ss against the plan's 0.5 ps.
   * - controller_power
     - The controller and its clock tree draw 467 uW at tt against the plan's
       250 uW. The row power is met.
   * - controller_cells
     - Synthesis gives 2,640 cells against the plan's 800, and the flow places
       5,216 with taps, ties and buffers.
   * - logic_miss_next_transition_after_pin
     - A listed miss of the logic bench. At 8 of 626 insertions on the ff law
       a code pins in pol 1, the search sent on flips back to pol 0 and
       out_of_range is raised although pol 0 could lock.
   * - logic_miss_toggle_largest_step
     - A listed miss of the logic bench. With 1.04 ps steps at ss the locked
       rise code toggles every 48 reference cycles instead of 32, because stale
       decisions tie the first vote after each move.
   * - jitter_bench_time
     - The jitter bench took up to 322 CPU seconds a corner in run JB against
       the plan's 300.
   * - line_bench_time
     - The line bench took 1,006 to 1,035 CPU seconds a corner in run JB
       against the plan's 480.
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
   * - code_output_latency
     - The routed controller's codes settle up to 341 ps after ctl_clk at the
       slow Liberty corner, while the loop and model decks give it 10 ps, so at
       ss the first word after a move holds one or two more stale decisions in
       silicon. No bench runs the loop with that latency.
   * - model_fallback_mode_write
     - The model bench writes the fallback mode while the controller's reset
       synchronizer still holds its registers, so its fallback runs may track
       both edges and fallback_lock may be measured in the double-edge mode
       (section 3.2). No ngspice run has confirmed it yet.
   * - model_rows_source
     - Sign-off's table marks the model bench's rows as met on the schematic,
       because that bench is given the schematic netlist. They are model
       figures, as this datasheet gives them.

The stretch row rise_offset is missed at ss and ff (6.14 and 3.02 ps) and
takes no pending entry, because a stretch row gates nothing.
