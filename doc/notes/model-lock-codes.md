# Model delay at the lock codes and the model's own landing

The loop bench took its line table at coarse 7, 8 and 9 and gave the model one mean coarse step, but the preset lands at coarse 3 at ss and coarse 1 at ff. The coarse units alternate by about 6 % (26.2 to 28.1 ps at ss, 12.4 to 13.5 ps at ff), so the model's delay at the landing codes was off by 0.54 ps at ss and 0.25 ps at ff. The model's line was also one chain of 40 equal cells carrying the whole delay, so a fine move reached the tile over the three or four edges that were in flight anywhere in the line, where the transistor line takes it only in the fine line behind the coarse line.

The loop and model benches now take every coarse unit's own delay from one coarse sweep (codes 17 down to 0 at fine codes 64, six periods a code, ending with an isolated pulse that fixes the whole periods), and the loop bench takes its fine table at the coarse code where the preset lands. The same isolated pulse gives the tail from the coarse line's output to the tile (259 ps at ss, 144 ps at ff), and the model's line is split into a head that carries the select and the coarse part and a tail that carries the fine codes, each with its share of the cells.

The model's settling from the step was also counted from the edge at which the coarse preset is written. At tt the preset's coarse code equals the reset code, so the step lands with the fine write two controller cycles earlier, and the transistor run, which reads its pins, counted from there. The model's settling was 17 cycles short, which alone gave 17.24 % at tt in the whole CI run of commit b13d364 although both loops settled within two cycles of each other. The model's landing is now read from its own law outputs, as the transistor's is read from its pins.
