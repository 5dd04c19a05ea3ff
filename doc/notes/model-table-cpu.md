# Line tables in fewer and lighter runs

The loop and model benches fit the line law to an open-loop table of the analog top at 5.0 GHz, and with the detector thresholds this took 576 to 646 CPU seconds a corner in the model bench and more in the loop bench. The changes below cut the table, and none of them moves a fitted delay by more than 0.07 ps.

## Decision shift registers left out

In every table run ngspice spends about 90 % of its time loading the BSIM-CMG devices, at three Newton iterations a time point, and every point sits at the 1 ps step limit. A looser reltol, the KLU solver and larger steps gave no useful saving (a 1.5 ps step took 12 % off and moved every delay by 0.28 ps). The time therefore follows the device count.

The two decision shift registers hold 368 of the 1,134 devices of the analog top. They hang on the sense flop outputs and the divided clock, so they load neither ref nor tile. The table decks now instantiate a copy of the analog top without them, taken from its netlist when the deck is written. At coarse code 5 with the fine codes at 48 the delays with and without them agreed within 0.0001 ps at ss and tt, and the run took 25 in place of 39 CPU seconds.

## Settings in one run with the isolated pulse

The fine settings now share the run that ends with the isolated pulse, and its last setting is the anchor that fixes the whole number of periods. Settings that change the coarse code or the polarity keep runs of their own, because a coarse step up needs about 1.3 ns at ss before its edges settle, which is no shorter than a run from power-up.

A long run at each corner with every model setting held eight to ten periods gave the settling of each edge. A tile edge launched half a period after a fine-code change is within 0.02 ps of its final delay at every corner, and one launched half a period before the change is still up to 0.5 ps off at ss. From power-up, the third tile edge at ss and tt is 0.12 ps early and the later ones have settled. The table therefore holds each setting as follows.

| Setting | Periods | Measured tile edges |
|---|---|---|
| First of a run, from power-up | 7 (was 8, or 9 when others followed) | last 2 (was 3) |
| Later, after a fine-code change | 6 (was 7) | last 2 (was 3) |

With the codes at 127 at ss the second edge before the next change is the first clean one, so a hold of five periods would measure an edge 0.19 ps off.

The isolated pulse now starts 0.8 ns after the last clock pulse and the run ends 0.9 ns after it, in place of 1.2 and 1.0 ns. At ss the last tile edge of the train leaves the line about 50 ps before the isolated pulse is launched. The bench fails unless the tile has made no edge for two periods before the first edge of the isolated pulse, so a line slow enough to mix the two cannot give a wrong whole number of periods.

The model table fell from 13.6 to 11.1 ns of simulated time in three runs, and the loop table from 21.2 to 17.1 ns.

## Check against the old tables

The old and new tables were run side by side on the same circuits (the checks before the bench runs of the table change, schematic), and the fitted law was compared at every fine code, with the other code at 0, 64 and 127, at the coarse codes 3, 5, 8 and 12 and at both polarities.

| Table | Corner | Largest difference of the fitted delay |
|---|---|---|
| Model bench | tt | 0.052 ps |
| Model bench | ss | 0.064 ps |
| Model bench | ff | 0.002 ps |
| Loop bench | ss | 0.017 ps |
| Loop bench | ff | 0.007 ps |
| Loop bench | tt | 0.018 ps |


## CPU time

Run one after the other on one shared core, on the schematic, the old loop table took 625 CPU seconds at tt, 510 at ss and 661 at ff, and the new one 353, 257 and 314. The detector runs are unchanged and take about 60 CPU seconds a corner on a quiet machine. With them, the benches gave the figures below, from signoff sim runs of the schematic at each corner with other benches running beside them.

| Bench | Corner | Table and detectors, CPU s | Whole bench, CPU s |
|---|---|---|---|
| Model | tt | 284 | 554 |
| Model | ss | 275 | 574 |
| Model | ff | 288 | 590 |
| Loop | ss | 342 | 2,022 |
| Loop | ff | 386 | 2,404 |

In the sign-off run of commit 68fa838 the model bench spent 576 to 646 CPU seconds a corner on its table and detectors.
