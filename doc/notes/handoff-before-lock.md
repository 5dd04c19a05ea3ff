# Lock declared on a hand-off that landed far off

In the logic bench case with the ff line law and the lock point of the starting polarity just below probe code 1, the search went to the other polarity and started at coarse 9 with rise 59. The rise code reached its second reversal, and so its half-rate gear, while the fall code was still walking down at four steps a cycle. The fall code then reached 0 and handed the coarse code down. Both codes moved up by the count taken at mid-span, 45 codes, but the rise step near the top of that line law (up to 1.06 ps) is much larger than at mid-span, so rise landed at 105, about 12 steps above its lock point. The fall code reversed twice within three cycles, both gears were settled, and lock was set with the rise skew near 6 ps and the rise code creeping back at one step every second cycle.

A hand-off before lock now restarts both gears at four steps, as any other jump in acquisition does. Lock is then set only after each code has reversed twice from its landing. The count that caused the miss is corrected by the same moves, as after any hand-off. Hand-offs while locked keep the gears, so tracking in lock is unchanged.
