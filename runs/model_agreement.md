# Attempts on model_agreement

The row compares the settling of the behavioural loop with the transistor loop, both counted from the cycle at which the preset step lands, in the loop bench at 5.0 GHz with a 45 % input (limit 20 %). Each attempt below was run with `signoff sim signoff/lubin_edge.toml loop --corner NAME` on a clean clone, the three corners side by side. Settling figures are in reference cycles from the step, transistor against model.

| Attempt | Commit | What was tried | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | b41c8ed | Steered DAC legs into a dummy diode matched to the bias diode | 12.6 % (119 / 134) | 52.4 % (246 / 117) | 18.9 % (127 / 103) |
| 2 | 46f8e03 | DAC at three times the stack current, dummy diode a third of the bias diode | 0.85 % (117 / 116) | 28.2 % (110 / 79) | 21.6 % (111 / 87) |
| 3 | 83cabe5, loop bench and model as committed there (circuits as 46f8e03) | Model detectors flipping at the thresholds of the transistor detectors, from a sliding-edge run of the transistor detectors at the corner: tt +0.19 / -0.07 ps, ss -1.57 / -0.94 ps, ff +0.73 / +0.44 ps (rise / fall) | 0.85 % (117 / 116) | 28.2 % (110 / 79) | 21.6 % (111 / 87) |
| 4 | d50929d | The loop bench's table with nine fine codes (0 to 127 in steps of 16) in shared runs, in place of five | 34.9 % (109 / 71) | 18.4 % (125 / 102) | 8.1 % (111 / 120) |
| 5 | 849aeda (whole .ci/run on a clean clone) | The loop bench's line table at the transistor loop's own 1.9 ps largest step in place of 1 ps, so that the fit sees the delays that the transistor loop integrates (every table delay 0.85 to 1.03 ps longer at tt, code-to-code differences within 0.15 ps), and KLU in every deck | 8.9 % (79 / 72) | 32.4 % (71 / 94) | 20.0 % (120 / 96) |
| 6 | b13d364 (whole .ci/run on a clean clone) | The routed code latency of each corner in both decks, the detector samplers in the model and the stale-decision vote | 17.24 % (87 / 72) | 34.29 % (70 / 94) | 20.17 % (119 / 95) |
| 7 | c6c8aa3 (signoff sim runs of 2026-12-24 22:10 to 22:58) | Coarse units from a coarse sweep, the fine table at the landing coarse code, the model's fine tail, its divider lag and its own landing (design review F13) | 0 % (118 / 118) | 0 % (71 / 71) | 9.2 % (87 / 95) |

Attempt 2 removed the DAC kick at the 79/80 carry that set the transistor figure in attempt 1. In attempt 2 the two loops follow the same codes at the same cycles until the rise code's first reversal (cycle 139 at ss). There the transistor loop takes the rise code back down, while the model's rise code moves up once more before it reverses, and on transistors the fall code runs on for one more four-step move, so the duty error of the transistor loop reaches +3.6 points for two controller cycles and its settling ends 31 cycles later than the model's. At ff the same happens with a smaller excursion.

Attempt 3 moved the model's lock point to the transistor detectors' thresholds (model skew at ss -1.36 ps against -1.98 ps on transistors, +0.16 ps before), but it did not change either settling count, so the earlier reversal is not the detectors' threshold. At ss the transistor loop sat 1.0 ps later than the model at rise code 93, right at its detector's threshold (-1.56 ps against -1.57 ps), so its votes there were already late, while the model, at -2.56 ps, still voted early and moved up once more. A latency difference was ruled out: in a transistor run of the detectors with their shift registers and divider at ss, the word register changes 60 ps after ctl_clk rises, so the controller votes on the word of the edge before in the transistor deck as in the model. The model's line law near the lock point was the suspect that attempt 4 took up.

A 2 ps step limit in place of 1 ps for the transistor run (tried to cut its time, tt only) changed the transistor settling from 117 to 94 cycles and the agreement at tt to 23.4 %, so the transistor run keeps its 1 ps limit.

Attempt 4 came from the finding that the transistor loop ran 0.3 ps longer than the model at the preset and 1.0 ps longer near code 97 at ss, and up to 5.5 ps longer above code 108 at ff, where five table codes left too few knots for the steepening step. With nine codes the model's lock point at ff lies within 0.07 ps of the transistors' and ss and ff meet the row. The preset changes with the fit, so each corner's transistor run moves too (tt preset rise 77 in place of 76). At tt the rise code's first reversal at cycle 139 again finds the transistor loop's fall code taking one more four-step move, which puts the duty error at +2.75 points for eight cycles and sets the transistor figure (109 cycles from the step against 71 in the model). The same pattern set the ss figure in attempt 2. The model does not reproduce that extra fall move, and the cause is not found yet. The row stays on the pending list with its best figures, 34.9 % at tt in this attempt, or 0.85 % at tt with 28.2 % at ss and 21.6 % at ff in attempts 2 and 3.

Attempt 5 counted the row as it reads, rising-skew settling from the step in both runs, with the duty-inclusive figure printed beside it (design review F11), on the thermometer fine line and with the transistor loop at a 1.9 ps step (runs/loop_time_step.md). The `signoff sim` loop runs of 2026-12-23 on the circuits of commit e1aab6e give 22.5 % at tt (111 against 86 cycles), 32.4 % at ss (71 against 94) and 5.8 % at ff (120 against 127), schematic against model. The duty-inclusive figures are 7.2, 1.1 and 5.8 %. At tt the model still settles early, as before; at ss the transistor loop now settles first. The 1 ps and 2 ps runs on the current-starved line moved the transistor settling by 15 and 40 cycles, so the row's spread at tt and ss is of the same size as the step's own effect.

Attempt 5 is the whole `.ci/run` of commit 849aeda. tt and ff now meet the row (ff at its limit), and ss still misses: there the transistor loop's skew settles 23 cycles before the model's, while the figure that also waits for the duty agrees within 1.1 % (95 against 94 cycles). The row stays on the pending list with its ss figure.

Attempt 7 followed the design review's finding F13: the model extrapolated to the lock codes, because the table was taken at coarse 7 to 9 while the preset lands at coarse 3 at ss and 1 at ff, and it took each move over three reference cycles where the transistor line takes it in one. The loop bench now takes every coarse unit's delay from a coarse sweep and its fine table at the landing coarse code, the model's line carries the fine codes in a tail behind the coarse units, its code pins take the divider's lag, and its landing is read from its own law outputs (design notes on the model at the lock codes and on the model's code pins). The `signoff sim` loop runs of 2026-12-24 from 22:10 to 22:58 on the design of commit c6c8aa3 give 0 % at tt (118 against 118 cycles), 0 % at ss (71 against 71) and 9.2 % at ff (87 against 95), schematic against model, with delay errors at the landing codes of -0.22, +0.12 and +0.28 ps. The row is met at every corner.
