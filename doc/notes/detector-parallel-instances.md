# Detector offset carried by a few devices

fall_offset missed at ss with 5.42 ps (mean -2.04 ps, sigma 1.13 ps) through six attempts that changed sizes, flavours and the first stages. None of them found which devices carried the variance, and each gave every device more fins, which under the specification's 15 mV a device whatever its size leaves its share unchanged.

A contribution table at ss (`make detector-contributions`) shifts one device at a time by +15 mV and takes its threshold with the mismatch bench's bisection. Three devices carry 60 % of the fall variance (the tile pass branch's middle-stage pull-up, the sense driver's pull-down and the reference complement's pull-up) and three others 53 % of the rise variance, and the root sum of squares of all 70 devices (1.18 ps) matches the bench's 40 seeds. These devices are now built as two or four parallel instances, each drawing its own offset, so their sigma falls as 1/sqrt(k). The sense flop's tail, input and regenerative devices are doubled the same way. Gate loads on tile_inv, tile_buf and tile_pass_b set the tile path's delay to the sense crossing again, and with them the copy without mismatch at ss moves from -1.95 to +0.49 ps (fall) and from -2.33 to -0.54 ps (rise). fall_offset is now 2.78, 2.08 and 2.46 ps at ss, tt and ff, and rise_offset 3.03, 2.30 and 2.38 ps (run record of the fall offset, attempt 8).

The redesign adds 29 devices to the loop deck (1,535 instances against 1,600). It also slows the fall decision at ss: 106 of the bench's 240 bisection tests are still undecided a whole cycle after the clock, against 2 before. The loop bench at ss meets every loop row with it, and the pending list carries the decision's settling margin, which no bench checks.
