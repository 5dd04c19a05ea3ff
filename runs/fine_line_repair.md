# Attempts on the fine line

The plan asks for a fine line whose step is at most 1.0 ps and at most twice the smallest at every corner, whose code changes move no edge past its new settled value by more than one step, whose codes are retimed at the line, and whose DAC legs keep every step positive under 15 mV of threshold mismatch. The attempts below are in the order they were made. Figures are from the schematic.

| Attempt | Commit | What was tried | What it gave |
|---|---|---|---|
| 1 | reverted after its own commit (design note on the varactor fine line) | MOS varactor banks on a fixed-current line, codes latched at the line input | Steps 0.33 to 0.72 ps at most 2.08 to 1, every step positive over 20 mismatch seeds, but each code loaded the other edge by 42 to 58 % of its own span, so the fall code could not hold a 55 % duty offset. Not kept. |
| 2 | 6c88dad | Starved line kept, idle DAC legs steered into a dummy diode matched to the bias diode | One-cycle error at a code change at tt fell from -3.8 to +1.4 ps (open-loop run), but the transistor loop at ss still saw +2.9 ps at the 79/80 carry and missed lock and dither there. Steps unchanged, 0.28 to 1.15 ps. |
| 3 | 46f8e03 | DAC at three times the stack current, dummy diode a third of the bias diode, wider drivers for the steering gates of bits 5 and 6 | Loop meets lock and dither at every corner (sign-off run of 68fa838). Fine line records: steps 0.28 to 1.09 ps at tt, 0.14 to 1.31 ps at ss (tile clock collapsed at rise 123 to 127 and fall 127 with the other code at 64), 0.21 to 0.90 ps at ff, edge errors of 1.0 to 2.4 ps after a one-code change, negative steps under mismatch at every boundary from 1/2 up. |
| 4 | 5fb760a (circuits; records run at d231313) | Thermometer fine line: 16 digitally starved stages, each side an always-on base and eight graded unit legs in series with the inverter device, each code as 127 thermometer lines spread round-robin over the stages (design notes on the unit-leg power and the last-stage load) | Fine line records of 2026-12-23 09:34 (schematic) meet every limit: steps 0.45 to 0.71 ps at tt, 0.62 to 1.09 ps at ss and 0.34 to 0.60 ps at ff, at most 1.77 times the smallest; no edge more than 0.37 (tt) and 0.90 (ss) nominal steps outside its settled places after a code change; over 20 mismatch seeds every step between +0.71 and +1.48 nominal steps and the span within 2.6 %; full swing at all twelve duty-capture pairs at ss; 38.9 nA with no clock and 155 uW at 5.0 GHz at tt |

The step of the starved line follows 1/(a - code), so its ratio stays near four whatever the DAC does, and a linear line needs the delay to be set by something other than a current into the stage, as the varactor line did. Its cross-loading of the two edges is what a next attempt had to solve. Attempt 4 sets each step by one leg among many on the side of its own edge, so the step ratio comes from the grading of the legs rather than from 1/(a - code), and each code pulls only its own edge's sides. fine_line_repair has left the pending list; the transistor loop with the worst mismatch seed is recorded apart (worst_seed_loop).
