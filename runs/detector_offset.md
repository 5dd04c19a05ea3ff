# Attempts on the detector offset

The architecture asks that ref and tile pass through identical, equally loaded first stages, and that the systematic offset of each detector stay within 0.5 ps at tt, ss and ff whatever the tile edge rate. The edge rate was varied through the tile load, 0.5, 1 and 1.5 times 40 fF times cap_scale, behind a nominal tile_buffer. The attempts below are in the order they were made. Every figure is a schematic threshold (tile skew against ref at which the detector flips, rise/fall, in ps) from the sliding run of the detector section of lubin/path.py at 5.0 GHz and 45 % duty. Runs with a wider sweep than the 9 ps of the records have a coarser step, given with each attempt.

| Attempt | What was tried | What it gave |
|---|---|---|
| 0 | Design before this work: 3/2-fin tile first stage against 2/2 on ref, one extra tile stage for the aperture | +0.19/-0.07 at tt and 1x (here and in the last sign-off run), -1.57/-0.94 at ss and +0.73/+0.44 at ff (sign-off run, 1x only). Over 0.5x, 1x and 1.5x with the present tile buffer (0.4 ps step): tt +1.14/+1.28, -0.06/-0.27, -0.85/-1.44; ss -0.02/+0.75, -2.02/-1.56, -3.62/-3.63; ff +1.9/+1.63, +1.08/+0.95, +0.69/-0.11. |
| 1 | Identical 2/2-fin LVT first inverters on ref and tile, the old split and drivers behind them, one extra 6-fin tile stage | tt: +2.40/+0.97 at 1.5x, beyond +4 ps at 0.5x (0.26 ps step). The first stage alone follows the edge rate by about 0.13 ps per ps of 0 to 100 % edge time. |
| 2 | Identical 8/10-fin SLVT first inverters into a 1-fin stage, then the split | tt +5.15/+3.95 at 0.5x and +4.14/+3.03 at 1.5x, ss +7.2/+6.03 and +5.2/+4.26 (1 ps step). Still 2 ps over the load spread at ss, 1.1 ps of it in the first stage and 0.9 ps in the light stage behind it. |
| 3 | 4/5-fin SLVT first inverters with an armed pair (16 and 20 fins SLVT), enabled by a delayed copy of the stage output; 2/2-fin second stage and arm enable | Tile-to-sense delay moved by 0.66/0.51 ps at ss and 0.44/0.56 ps at ff over the load spread. Thresholds at 1x +4.5/+3.29 (tt), +6.23/+5.25 (ss), +3.5/+2.81 (ff), 0.8 ps step. An arm enable taken from the split loaded its inverter branch and skewed the clock pair by 12 ps, so the enable has its own inverter. |
| 4 | Attempt 3 with a 1-fin tile split inverter, 2/2-fin tile pair and 8/8-fin sense drivers (kept) | Records run of 2026-12-22 (doc/records/detector.md): tt +0.96/+0.96, +0.66/+0.41, +0.36/+0.14; ss +0.78/+0.09, +0.19/-0.22, +0.19/-0.41; ff +0.76/+1.19, +0.45/+0.73, +0.45/+0.57 at 0.5x, 1x and 1.5x. 9/9-fin sense drivers gave +0.13/+0.03 (tt), -0.4/-0.86 (ss) and -0.07/+0.35 (ff) at 1x, 0.33 ps step. |

Attempt 4 meets 0.5 ps at 7 of the 18 points and stays within 1.2 ps at all of them. The thresholds spread by 1.6 ps over every corner, load and detector, so no single shift of the sense drivers brings all of them within 0.5 ps. Of that spread, about 0.6 ps follows the tile load at each corner (against 2.0 to 4.4 ps before), and the rest is the difference between the two detectors (up to 0.7 ps at ss) and between corners. A next attempt would need a first stage whose delay follows the input edge by less than 0.02 ps per ps, or a tile edge that keeps its rate over the load, which is the tile buffer's part.

Attempt 4 was not kept. Its fall decision at ss often settles only near the next rising reference edge, where the decision register takes it (77 of 240 bisection tests of the mismatch bench were still between the rails there). The loop bench with it at ss (signoff sim of a snapshot of the project taken on 2026-12-22 at 21:58, schematic) settled 102 cycles after the step against 79 in the model, so model_agreement went from 12.7 % to 22.6 % against its limit of 20 %, while settle (148 cycles), skew (+0.19 ps), dither (1.03 ps) and duty_45 (-0.58 points) stayed met. The detectors went back to the design of attempt 0, whose offsets follow the tile load by up to 3.6 ps at ss.
