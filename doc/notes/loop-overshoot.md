# Overshoot after the first crossing

After a 20 ps step the loop moves four fine steps a controller cycle until the rising skew crosses zero. The word that votes the first move after the crossing was taken before that crossing reached the detector, so the loop moves once more the old way, and the skew peaks 3.4 to 4.3 ps past zero. The loop bench prints that peak for both runs (peak_after_crossing_ps, model_peak_after_crossing_ps). In the whole CI run of commit c6c8aa3 it is 4.19 ps at tt, 3.46 ps at ss and 3.84 ps at ff on transistors, and 4.25, 3.41 and 3.97 ps in the model. Where the peak lies near the 4 ps band, settling turns on tenths of a picosecond. At tt both loops peak just outside the band and settle 118 cycles after the step.

The design aims the peak at least 0.5 ps inside the band, which only ss keeps. The stale-decision vote (two newest decisions of the first word after a move) leaves the move after the crossing in place, because that word's newest decisions still see the old side. Removing it needs a change of the gear, for example a two-step move once the four-step gear has crossed, or a vote that waits one word after a crossing, and either would have to hold the settling cases of the logic bench. Neither was made, and the overshoot stands on the pending list as loop_overshoot with its figures.
