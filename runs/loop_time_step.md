# Largest time step of the transistor loop

The transistor loop of the loop bench sits at its largest time step for nearly every time point, so its run time halves when that step doubles. The runs below compare steps on the same deck, preset and table (the circuits of commit 3eb0947, which are those of commit e6e6dcc), schematic. The 1 ps figures come from the whole sign-off run of commit e6e6dcc. The others come from `signoff sim signoff/lubin_edge.toml loop --corner NAME` on 2026-12-23 with only MAXSTEP changed in benches/loop.py. Settling counts the skew and the duty together, as the bench did then.

| Figure | tt, 1 ps | tt, 2 ps | ss, 1 ps | ss, 1.9 ps |
|---|---|---|---|---|
| Settling from cycle 0 (cycles) | 155 | 140 | 164 | 124 |
| Skew (ps) | -0.21 | 0.25 | -2.57 | -2.00 |
| Dither (ps peak to peak) | 1.28 | 0.96 | 0.84 | 1.15 |
| duty_45 (points) | 0.16 | -0.29 | 0.33 | -0.11 |
| Settling from the step (cycles) | 109 | 94 | 118 | 78 |
| Settling from the step in the model (cycles) | 71 | 71 | 103 | 103 |
| model_agreement (%) | 34.9 | 24.5 | 12.7 | 32.1 |
| Transistor run (s, wall) | 1,696 | 917 | 1,605 | 832 |

Exactly 2 ps stopped ngspice at ss with "timestep too small" at a dac_bridge output 15.6 ns into the run, as it did in the line bench at reference breakpoints, so the ss run used 1.9 ps. A run at 0.5 ps at ss, meant to show which of the two is nearer a converged answer, took 43 minutes and could not be judged: its TSPC divider started with a 2 ns gap between its first controller edges, the fine-code preset write fell into the gap and never landed, and the bench stopped on the missing preset.

The longer step moves skew, dither and duty by less than 0.6 ps or 0.5 points, far inside their limits, and moves the settling by 15 cycles at tt and 40 at ss. Settling of a bang-bang loop turns on single decisions near a threshold, and a fraction of a picosecond of integration error moves the cycle at which a code reverses, so the figure is not smooth in the step. With the thermometer fine line the 1 ps transistor loop would take about 32 CPU-minutes a corner, and the bench about 40, against the plan's 30. The loop bench therefore runs at 1.9 ps. Its settling figures, and model_agreement with them, carry the spread shown above, which the README states beside them.
