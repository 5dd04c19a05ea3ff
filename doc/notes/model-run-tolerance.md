# Tolerance of the long model runs

The long model runs of the model bench take about 580 time points a reference cycle at 3.2 GHz with 16 boosted cells, nearly all of them at cell edges. A larger maximum step does not help, because the truncation-error control sets the step at the edges (3 ps gave 533 points a cycle and no saving). A relative tolerance of 2e-3 in place of 1e-3 cuts the points by 16 % and the run time by about 19 %. Against the law, closed-loop tile edges at 3.2 GHz and 55 % input then sat -0.04 ps (rise) and +0.68 ps (fall) from it, with a spread of 0.07 and 0.80 ps, against -0.13 and +0.65 ps with spreads of 0.06 and 0.46 ps at 1e-3. Both are well inside the skew and duty limits.

Fourteen cells without a new trim ran 1.2 ps fast at the same point, so the bench keeps 16 cells.
