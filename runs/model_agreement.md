# Attempts on model_agreement

The row compares the settling of the behavioural loop with the transistor loop, both counted from the cycle at which the preset step lands, in the loop bench at 5.0 GHz with a 45 % input (limit 20 %). Each attempt below was run with `signoff sim signoff/lubin_edge.toml loop --corner NAME` on a clean clone, the three corners side by side. Settling figures are in reference cycles from the step, transistor against model.

| Attempt | Commit | What was tried | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | b41c8ed | Steered DAC legs into a dummy diode matched to the bias diode | 12.6 % (119 / 134) | 52.4 % (246 / 117) | 18.9 % (127 / 103) |
| 2 | 46f8e03 | DAC at three times the stack current, dummy diode a third of the bias diode | 0.85 % (117 / 116) | 28.2 % (110 / 79) | 21.6 % (111 / 87) |
| 3 | 83cabe5 (circuits as 46f8e03) | Model detectors flipping at the thresholds of the transistor detectors, from a sliding-edge run of the transistor detectors at the corner: tt +0.19 / -0.07 ps, ss -1.57 / -0.94 ps, ff +0.73 / +0.44 ps (rise / fall) | 0.85 % (117 / 116) | 28.2 % (110 / 79) | 21.6 % (111 / 87) |

Attempt 2 removed the DAC kick at the 79/80 carry that set the transistor figure in attempt 1. In attempt 2 the two loops follow the same codes at the same cycles until the rise code's first reversal (cycle 139 at ss). There the transistor loop takes the rise code back down, while the model's rise code moves up once more before it reverses, and on transistors the fall code runs on for one more four-step move, so the duty error of the transistor loop reaches +3.6 points for two controller cycles and its settling ends 31 cycles later than the model's. At ff the same happens with a smaller excursion.

Attempt 3 moved the model's lock point to the transistor detectors' thresholds (model skew at ss -1.36 ps against -1.98 ps on transistors, +0.16 ps before), but it did not change either settling count, so the earlier reversal is not the detectors' threshold. The words that the controller votes on at that reversal were not saved in either run, so the cause of the extra move in the model is not known yet. A difference in decision latency between the transistor shift and word registers and their XSPICE stand-ins is the next suspect. The row stays on the pending list with its best figures, 28.2 % at ss and 21.6 % at ff.

A 2 ps step limit in place of 1 ps for the transistor run (tried to cut its time, tt only) changed the transistor settling from 117 to 94 cycles and the agreement at tt to 23.4 %, so the transistor run keeps its 1 ps limit.
