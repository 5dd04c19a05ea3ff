# Boosted line cells ran fast

A line cell must reach its rail within the shortest phase of the clock, which took about 2.4 cell delays a phase and 26 cells at 5.0 GHz with a 55 % input. To cut the cell count, the cell current is now raised fourfold once the cell node is past its output threshold (the boost parameter), so a cell is ready again after 1.25 of its delay. The first boosted line of 16 cells ran 3.6 ps fast at 463 ps, because each cell input now settles sooner after its threshold and the trim of the unboosted cell over-corrects. A separate trim of -0.0059 is used with the boost, which leaves open-loop delays within 0.4 ps of the law at 463 and 818 ps, with a cycle-to-cycle spread under 0.3 ps at a 1 ps step. The loop bench keeps the unboosted cell of 40 cells.

Even with 16 cells the closed loop took about 1,500 time points a reference cycle at 3.2 GHz under reltol=1e-4 and chgtol=1e-18, nearly all of them at cell edges. The model bench runs with reltol=1e-3 and chgtol=1e-17, which takes about 730 points a cycle. Open-loop edges then stay within 0.9 ps of the law with a spread under 1 ps at 5.0 GHz and 45 % duty. That is well inside the skew and duty limits of the bench's rows, and the lock point itself is set by the detectors on the simulated edges. The loop bench keeps the tight tolerances. Since the boosted cells switch over a wider part of the swing (see the note on the model bench's run time), their trim is -0.0041.
