# Varactor fine line loaded both edges and was not kept

A rework of the fine line replaced the current DACs with MOS varactor banks on 16 starved stages: NMOS varactors on falling nodes for one code and PMOS varactors on rising nodes for the other, one fin per LSB, and each code bit latched at the line input. The line was linear and quiet at its bias, as the table below shows (fine line and tile buffer, 5.0 GHz, 45 % input, each code swept with the other at 64, `python3 tools/fine_line_decks.py --run CORNER` at the commit "Fine line with varactor banks, a rework that was not kept", schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| Span, rise / fall (ps) | 66.3 / 67.0 | 67.5 / 68.4 | 64.8 / 65.9 |
| Rise step, smallest to largest (ps) | 0.41 to 0.72 | 0.38 to 0.72 | 0.44 to 0.57 |
| Fall step, smallest to largest (ps) | 0.38 to 0.66 | 0.33 to 0.68 | 0.44 to 0.59 |
| Pull of a code on the other edge over its span (ps) | 31.5 to 31.8 | 36.8 to 39.2 | 27.5 to 28.3 |
| Worst edge error from the second cycle after a code step (ps) | 0.41 | 6.2 | 0.38 |
| Worst step over 20 mismatch seeds (LSB) | 0.67 | 0.71 | 0.66 |
| Instances of the analog top | 1,352 | | |

The design failed on the pull of each code on the other edge. A starved stage switches near 0.4 V when its input rises and near 0.3 V when it falls, so a rising node passes through the range where its NMOS varactors are already inverted, and every bank adds much of its capacitance to the other code's edge. The tile duty then moves by only about half a span when the fall code moves against the rise code. The model bench's line table at tt gave 0.23 ps per code on the other edge against 0.44 ps on its own, so the fall edge could sit at most 26.5 ps from its place at equal codes (14.9 ps while both codes keep a coarse step from the ends), against the 31.25 ps plus distortion of a 55 % input at 3.2 GHz. Searches in that polarity tracked until the fall code reached its end and went on to the other polarity. The varactor lines also kicked the edges inside the line by up to 13.4 ps in the first cycle after a 63/64 step.

The project went back to the starved line with current DACs, whose codes pull the other edge by 0.15 ps per code against 0.41 to 1.19 ps on their own. Its step still varies about fourfold along the code, and its DAC still kicks its bias nodes at large carries, so the linear, quiet line stays open. A varactor line would need stage thresholds moved the other way (a plain inverter between starved stages, or weaker core devices) before each bank loads its own edge alone.
