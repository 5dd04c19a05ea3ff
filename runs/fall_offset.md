# Attempts on the fall offset

The specification limits the falling-edge detector offset to 3 ps, as the absolute mean plus three sigma over the fixed seeds of the mismatch bench, with 15 mV of DELVTRAND on every device of detector_clocks and both sense_flops. The figures below are schematic figures of the mismatch bench (signoff sim, one corner each; attempts 7 and 8 in the runs of 2026-12-24), given as mean, sigma and |mean| + 3 sigma in ps, fall then rise.

| Attempt | What was run | What it gave |
|---|---|---|
| 1 | detector_clocks before the edge-rate redesign (28 devices), tt; an earlier bench version with nine runs and a 0.1 ps resolution | Fall -0.27, 0.75, 2.53. Rise +0.18, 0.86, 2.77. 319 CPU seconds. |
| 2 | The same cells at ss, on a copy of the project, final bench | Fall -2.04, 1.13, 5.42. Rise -2.21, 1.31, 6.14. 212 CPU seconds. |
| 3 | detector_clocks with armed first stages (52 devices, the edge-rate redesign), final bench, tt, ss and ff | tt: fall +0.15, 1.05, 3.31 and rise +0.48, 1.05, 3.62 (287 s). ss: fall -0.85, 1.62, 5.70 and rise -0.05, 1.60, 4.85 (314 s). ff: fall +0.59, 0.74, 2.81 and rise +0.56, 0.73, 2.73 (267 s). |
| 4 | Attempt 3 on a copy of the project with a stronger reference path and steeper clocks: 4/4-fin reference and tile splits, 4/4-fin reference inverter, 2/2-fin reference pass gate, 8/8-fin clock drivers and a 2/2-fin tile inverter, ss | Fall -1.07, 1.32, 5.04. Rise +0.35, 1.39, 4.54. 19 of 240 fall tests undecided. 355 CPU seconds. |
| 5 | Attempt 4 with every LVT device of detector_clocks moved to SLVT for more overdrive, except the tile inverter pull-down and the tile pass gate, which stay LVT to hold the aperture delay, ss | Fall +0.28, 1.14, 3.69. Rise +0.66, 1.18, 4.19. 7 fall tests undecided. 317 CPU seconds. |
| 6 | Attempt 5 with an 8-fin sense amplifier input pair (4 fins before), so that the regenerative pair takes a smaller share of the decision, ss | Fall -0.04, 1.10, 3.33. Rise +0.37, 1.13, 3.77. 7 fall tests undecided. 324 CPU seconds. |
| 7 | The design of attempts 1 and 2 with a first set of parallel instances of the devices that carry the largest shares in the contribution table below (88 mismatched devices a copy against 70), ss | Fall -0.72, 0.77, 3.03. Rise -2.24, 0.81, 4.66. Not kept. |
| 8 | Attempt 7 with four parallel pull-ups in the tile pair's middle stages (Nptilebuf, Nptilepassb), two instances of the tile and reference inverters, the reference pass gate, the clock pull-ups and both sense drivers, two of the sense flop's tail, input and regenerative devices, and gate loads (4/4 fins on tile_inv, 8/8 on tile_buf and tile_pass_b) that keep the aperture delay with the stronger pull-ups; 99 mismatched devices a copy, tt, ss and ff (kept) | ss: fall +0.42, 0.79, 2.78 and rise -0.62, 0.80, 3.03, 106 of 240 fall tests undecided (180 CPU seconds). tt: fall +0.84, 0.41, 2.08 and rise +0.65, 0.55, 2.30. ff: fall +1.51, 0.32, 2.46 and rise +1.16, 0.41, 2.38. |

The row misses at ss with either design, and at tt with the redesign. The redesign brought the mean at ss from -2.0 to -0.85 ps but raised sigma from 1.13 to 1.62 ps. The slow stages that now give the aperture delay (a 1-fin split inverter and the 2/2-fin tile pair) turn each millivolt of threshold shift into more delay, and the fall decision at ss often settles only near the next reference edge (77 of 240 bisection tests were still undecided there). Because every device gets the same 15 mV whatever its size, wider devices do not reduce the spread. A next attempt should make the sense pair edges steeper at the sense amplifier input and take the aperture delay from a load rather than from weak devices, both within the power of the detector row.

Attempts 4 to 6 were run at ss only, because none of them met there. Together they brought sigma at ss from 1.62 to 1.10 ps and the mean close to zero, but the row still misses at ss by 0.33 ps. A large part of the remaining spread still comes from the clock devices, and part of it from the sense flop.

Attempts 3 to 6 were made on the detectors with armed first stages, which were not kept because their fall decision settled too late at ss for the loop (see the run record of the detector offset).

None of attempts 1 to 6 measured which devices carry the variance. The contribution table (`make detector-contributions`, run of 2026-12-24 22:04 on the design of attempts 1 and 2, schematic, ss) gives each device's offset shift alone at +15 mV, every other device at 0, with the bench's bisection taken down to 0.02 ps. The table below gives the three largest of each detector and the root sum of squares of all 70.

| Detector | Largest shifts at +15 mV (ps, share of the variance) | Root sum of squares | 40 seeds of the bench |
|---|---|---|---|
| Fall | Nptilepassb +0.71 (37 %), Nnsense +0.43 (13 %), Nprefcomp -0.38 (10 %) | 1.18 ps | sigma 1.13 ps, mean -2.04 ps |
| Rise | Nntileinv +0.54 (21 %), Nptilebuf +0.53 (20 %), Nnsenseb +0.41 (12 %) | 1.19 ps | sigma 1.31 ps, mean -2.21 ps |

The shifts add almost linearly: the table's shifts, weighted by the bench's own draws, give a fall sigma of 1.11 ps and a mean of -2.12 ps for the 40 seeds. The detector_clocks devices carry 1.01 ps of the fall sigma and the fall sense flop 0.61 ps. The systematic mean is the offset of the copy without mismatch (-1.95 ps fall, -2.33 ps rise), set by the timing of the paths: at ss the reference pair's clock reaches the sense amplifier 17.1 ps after the reference edge, and the tile pair's sense crossing comes 30.3 ps after the tile edge. With every device at the same 15 mV whatever its fins, only parallel instances (attempts 7 and 8) reduce a device's share, and the gate loads of attempt 8 set the two paths' timing again (clock 12.7 ps and sense crossing 33.1 ps at ss), which moves the copy without mismatch to +0.49 ps (fall) and -0.54 ps (rise).

Attempt 8 meets fall_offset at every corner, and rise_offset misses its stretch limit at ss by 0.03 ps. The same table on attempt 8 gives a rise root sum of squares of 0.76 ps (Nntileinv and Nntileinv2 +0.34 ps each, Nnsenseb and Nnsenseb2 +0.18 ps each) against the bench's 0.80 ps. Its fall half is not usable: at 0.02 ps the fall bisection of attempt 8 ends inside the metastable window of the fall sense flop at ss, and all but one device come out below 0.01 ps. The fall decision at ss settles later than before (106 of 240 bisection tests of the bench undecided a whole cycle after the clock, against 2 with the design of attempts 1 and 2). The loop bench at ss with attempt 8 meets every loop row (signoff sim run of 2026-12-24 22:10: settling 134 cycles, skew -0.85 ps, dither 0.98 ps, duty_45 +0.38 points).
