# Attempts on the fall offset

The specification limits the falling-edge detector offset to 3 ps, as the absolute mean plus three sigma over the fixed seeds of the mismatch bench, with 15 mV of DELVTRAND on every device of detector_clocks and both sense_flops. The figures below are schematic figures of the mismatch bench (signoff sim, one corner each), given as mean, sigma and |mean| + 3 sigma in ps, fall then rise.

| Attempt | What was run | What it gave |
|---|---|---|
| 1 | detector_clocks before the edge-rate redesign (28 devices), tt; an earlier bench version with nine runs and a 0.1 ps resolution | Fall -0.27, 0.75, 2.53. Rise +0.18, 0.86, 2.77. 319 CPU seconds. |
| 2 | The same cells at ss, on a copy of the project, final bench | Fall -2.04, 1.13, 5.42. Rise -2.21, 1.31, 6.14. 212 CPU seconds. |
| 3 | detector_clocks with armed first stages (52 devices, the edge-rate redesign), final bench, tt, ss and ff | tt: fall +0.15, 1.05, 3.31 and rise +0.48, 1.05, 3.62 (287 s). ss: fall -0.85, 1.62, 5.70 and rise -0.05, 1.60, 4.85 (314 s). ff: fall +0.59, 0.74, 2.81 and rise +0.56, 0.73, 2.73 (267 s). |
| 4 | Attempt 3 on a copy of the project with a stronger reference path and steeper clocks: 4/4-fin reference and tile splits, 4/4-fin reference inverter, 2/2-fin reference pass gate, 8/8-fin clock drivers and a 2/2-fin tile inverter, ss | Fall -1.07, 1.32, 5.04. Rise +0.35, 1.39, 4.54. 19 of 240 fall tests undecided. 355 CPU seconds. |
| 5 | Attempt 4 with every LVT device of detector_clocks moved to SLVT for more overdrive, except the tile inverter pull-down and the tile pass gate, which stay LVT to hold the aperture delay, ss | Fall +0.28, 1.14, 3.69. Rise +0.66, 1.18, 4.19. 7 fall tests undecided. 317 CPU seconds. |
| 6 | Attempt 5 with an 8-fin sense amplifier input pair (4 fins before), so that the regenerative pair takes a smaller share of the decision, ss | Fall -0.04, 1.10, 3.33. Rise +0.37, 1.13, 3.77. 7 fall tests undecided. 324 CPU seconds. |

The row misses at ss with either design, and at tt with the redesign. The redesign brought the mean at ss from -2.0 to -0.85 ps but raised sigma from 1.13 to 1.62 ps. The slow stages that now give the aperture delay (a 1-fin split inverter and the 2/2-fin tile pair) turn each millivolt of threshold shift into more delay, and the fall decision at ss often settles only near the next reference edge (77 of 240 bisection tests were still undecided there). Because every device gets the same 15 mV whatever its size, wider devices do not reduce the spread. A next attempt should make the sense pair edges steeper at the sense amplifier input and take the aperture delay from a load rather than from weak devices, both within the power of the detector row.

Attempts 4 to 6 were run at ss only, because none of them met there. Together they brought sigma at ss from 1.62 to 1.10 ps and the mean close to zero, but the row still misses at ss by 0.33 ps. A large part of the remaining spread still comes from the clock devices, and part of it from the sense flop.

Attempts 3 to 6 were made on the detectors with armed first stages, which were not kept because their fall decision settled too late at ss for the loop (see the run record of the detector offset). The design in the project is that of attempts 1 and 2, and the sign-off run measures it at every corner.
