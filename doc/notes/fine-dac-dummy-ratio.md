# Steered fine DAC still kicked at ss

With each idle DAC leg steered into a 1-fin dummy diode, the transistor loop at ss (commit b41c8ed) still moved the rising edge by +2.9 ps for one cycle where the rise code crossed 79/80, and missed lock, dither and model agreement there. An open-loop code-step run of the fine line and tile buffer at ss and 5.0 GHz, with the rise code stepped between 79 and 80 at five instants across the period, reproduced it: +3.0 to +5.2 ps in the first two cycles after 79 to 80, against a step of 0.47 ps. The bias node dipped by 15 mV and took about 200 ps to recover.

The dummy diode matched the bias diode, but it carries only the steered current (79 LSB at code 79) while the bias diode carries the rest (192 LSB). In weak inversion that leaves the idle leg drains about 40 mV below the bias node, so the four legs that turned on at 79/80 pulled charge out of it. The 1-fin bias diode, at about 1 uA, also gave the node a slow recovery.

The DAC now runs at three times the stack current (3-fin copies into ref_upper and ref_lower), the bias diodes and their pull-up mirrors have 3 fins, and the dummy diodes keep 1 fin, a third of the bias diode, so that near mid code the idle drains sit at the bias voltage. The stage devices keep 2 fins and so run at the same current as before. The inverters that drive the steering gates of bits 5 and 6 grew to 2 and 4 fins. In the same open-loop runs the worst edge error after a one-code step became 0.65 ps at 79/80 and 1.05 ps at 63/64 at ss, 1.0 ps at tt and 0.78 ps at ff, and a wider dummy (1/2 of the bias diode at twice the current) gave 3.3 ps at 63/64. At 95/96 the error is -1.7 ps for one cycle, because there the steered current is above a third of the bias current. The runs used a design probe deck that is not kept; the fine line records give the committed figures.

The static current of the fine line at tt, code 64, went from 71 to 194 uA (50 to 136 uW, operating point), which is above the plan's 80 uW for the fine line and stays inside the power limit only if the other blocks keep to their budgets. The power bench is not built yet. The transistor loop at commit 46f8e03 settles in 163, 156 and 162 cycles at tt, ss and ff.
