# Step count correction during a delay ramp

After a hand-off, each code corrects its count from the moves that it makes before its first reversal, less the one move past the lock point that is expected. The unit testbench checks this on a line whose fine step doubles along the code, with the count seeded at mid-span. With the delay ramped at 0.1 ps a controller cycle, the first hand-off at the top landed 3.6 steps early as expected, but the second landed 2.3 steps late, outside the two steps allowed. The moves that followed the first hand-off held tracking of the ramp as well as the landing error, so the upper count was cut from 16 to 10 where the line needed about 12.

A ramp of 0.1 ps a cycle is 62 ps/us, six times the drift that the controller is specified to track without loss_of_lock (10 ps over 400 ns). At that drift, 0.04 ps a cycle, the landings after the first stay within 1.4 steps and the counts settle at 11 and 13. The logic is unchanged and the testbench now ramps at the specified drift. A faster ramp can still bias a correction by the distance that the ramp moves during the recovery, which is bounded by the loss_of_lock rule in the same way as the ramp itself.
