# Attempts on the fall offset

The specification limits the falling-edge detector offset to 3 ps, as the absolute mean plus three sigma over the fixed seeds of the mismatch bench, with 15 mV of DELVTRAND on every device of detector_clocks and both sense_flops. The figures below are schematic figures of the mismatch bench (signoff sim, one corner each), given as mean, sigma and |mean| + 3 sigma in ps, fall then rise.

| Attempt | What was run | What it gave |
|---|---|---|
| 1 | detector_clocks before the edge-rate redesign (28 devices), tt; an earlier bench version with nine runs and a 0.1 ps resolution | Fall -0.27, 0.75, 2.53. Rise +0.18, 0.86, 2.77. 319 CPU seconds. |
| 2 | The same cells at ss, on a copy of the project, final bench | Fall -2.04, 1.13, 5.42. Rise -2.21, 1.31, 6.14. 212 CPU seconds. |
| 3 | detector_clocks with armed first stages (52 devices, the edge-rate redesign), final bench, tt, ss and ff | tt: fall +0.15, 1.05, 3.31 and rise +0.48, 1.05, 3.62 (287 s). ss: fall -0.85, 1.62, 5.70 and rise -0.05, 1.60, 4.85 (314 s). ff: fall +0.59, 0.74, 2.81 and rise +0.56, 0.73, 2.73 (267 s). |

The row misses at ss with either design, and at tt with the redesign. The redesign brought the mean at ss from -2.0 to -0.85 ps but raised sigma from 1.13 to 1.62 ps. The slow stages that now give the aperture delay (a 1-fin split inverter and the 2/2-fin tile pair) turn each millivolt of threshold shift into more delay, and the fall decision at ss often settles only near the next reference edge (77 of 240 bisection tests were still undecided there). Because every device gets the same 15 mV whatever its size, wider devices do not reduce the spread. A next attempt should make the sense pair edges steeper at the sense amplifier input and take the aperture delay from a load rather than from weak devices, both within the power of the detector row.
