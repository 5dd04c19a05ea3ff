# Lock point at a line end lost on supply drift

At ss, 4.35 GHz and 50 % input, a lock from reset could land at pol 1, coarse 1, rise 41, fall 51. When the path delay then rose at the tracked rate, as a supply droop makes it do, the rise and fall codes walked down to 0 after 32.6 ps, no hand-off followed, lock dropped and out_of_range was set. At 4.2 GHz and 55 % input the same happened after 33.0 ps. The whole ss supply range moves the path by 67.1 ps (70 mV at the line bench's 0.958 ps per mV). These are the logic bench's case supply_drift_ss_rising on the earlier controller (ss fit, the lowest lock from reset over insertions on a 1 ps grid, RTL).

The search scanned coarse codes upward from coarse 1 and held the first transition whose fine codes fit, so it held a transition at coarse 1 even where the line had eight or more coarse steps to spare. Tracking handed off only inside coarse 1 to 16, so below such a lock there were only its fine codes. A lock near coarse 16 had the same limit for a falling delay.

Each search pass now starts in the middle of the inner span and widens it by one code a probe (8, 9, 7, 10, ... 1, 16), comparing each new probe with its inner neighbour, so the first transition that it holds is the one nearest the middle. Tracking hands off over the whole line, coarse 0 to 17, so the spare coarse step at each end serves drift. The passes, the polarity rule, the fine placement, the step count and out_of_range are as before. With every probe of a pass made, a line without a lock point still raises out_of_range after two passes.

The logic bench's fast- and slow-corner laws had been fitted on the current-starved fine line, whose fast-corner steps grew from 0.23 to 0.84 ps along the code. The drift cases hand off along the whole fine span, and on that law the first hand-off at each end missed by up to 9.6 ps, because the search seeds the four counts at mid-span, and loss_of_lock was set. Both laws were fitted again on the thermometer fine line (make line-fit, runs of 2026-12-25), whose fast-corner steps are 0.46 to 0.56 ps, and on it no sweep run loses lock.

The logic bench holds the cases supply_drift_ss_rising and supply_drift_ss_falling (the lowest and the highest lock from reset at those two settings, then a ramp of 67.1 ps up or down) and the sweeps supply_drift_sweep_ss and supply_drift_sweep_ff (3.2, 4.0 and 5.0 GHz, 45, 50 and 55 % input, insertions 5 ps apart over one period, a ramp of the corner's supply range up and then twice that down). All pass on the new controller, and the earlier one failed the rising case and both sweeps.
