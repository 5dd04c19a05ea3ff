# Model line table in four runs

The model bench fits its line law to a sparse open-loop table of the analog top at 5.0 GHz. On the starved fine line each table setting settles within eight cycles of power-up, so the bench no longer runs the ten cycles that the varactor line needed. The fine curve is taken at codes 0, 48, 96 and 127 instead of five codes, because a cubic Hermite curve through those four codes follows a 1/(a - code) law of the measured step range within 0.34 ps (0.30 ps with five codes) and each step within 0.08 ps.

Settings that differ only in their fine codes now share one run. The codes change half a period before a reference edge and hold for seven periods, and the last three tile edges before the next change are measured. A fine-code change settles within two edges at tt and three at ss (the second edge after the change is still 0.9 ps off there), so the measured edges are clear of it. The first setting of the run holds nine periods, so that its measured edges come as late as those of a run of its own. At tt the shared run gave the same delays as separate runs within 0.02 ps at every setting.

| Run | Settings (pol, coarse, rise, fall) | Length |
|---|---|---|
| 0 | (0, 8, 48, 48), then a 1 ns gap and one isolated pulse | 8 cycles, 2.0 ns of gap and pulse |
| 1 | (0, 8, 0, 0), (0, 8, 96, 96), (0, 8, 127, 127), (0, 8, 0, 96) | 9 cycles, then 7 a setting |
| 2 | (0, 5, 48, 48) | 8 cycles |
| 3 | (1, 10, 48, 48) | 8 cycles |

A 2 ps maximum time step in the table runs halved their time, but moved every delay by 1.1 ps and the crossed setting by 2.1 ps against 1 ps steps, so the table keeps 1 ps.

The runs were later regrouped, with the fine settings in the run of the isolated pulse and shorter holds (design note on line tables in fewer and lighter runs).
