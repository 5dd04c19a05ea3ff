# Unit legs put the fine line at twice its power budget

The first digitally starved line had eight equal legs on each side of every stage, each a stack of two one-fin sram devices, beside an 8-fin slvt base, so that the legs carried about a third of the base current. A starved stage only delays its edge by the charge it moves through the base, so the span of a code is set by the stage load times the change of the side's resistance, and the power by the same load. With legs that weak the change of resistance is small, and the load has to be large. Design probe runs at 5.0 GHz (the drive and load of tools/fine_line_sizing.py, on a parametrized copy of the stage that is not kept, schematic) gave the figures below for 8, 16 and 24 fins of inverter, whose gates are the load of the stage before.

| Inverter fins | ff span (ps) | tt span (ps) | ss span (ps) | Line power at tt (uW) |
|---|---|---|---|---|
| 8 | 8.6 | 10.2 | not run | 76 |
| 16 | 16.8 | 19.4 | not run | 148 |
| 24 | 24.7 | 28.3 | 35.7 | 222 |

The span grows in proportion to the load, at about 9 uW of tt power per ps of ff span, so the 56 ps span needs about 500 uW against the 250 uW budget. One-fin sram legs without the stack are stronger and need more load. A run with 8 fins of inverter and a 16-fin sram base gave 5.8 ps at 76 uW, or about 13 uW per ps. The instance limit of 600 leaves no room for stacks of three. The step of a uniform line also grows along the code as the square of the side current, 1.71 to 1.79 times from code 0 to code 127 in the 24-fin runs, which leaves little of the twofold limit for the stage-to-stage spread.

The legs are now graded instead. A side's current falls as its legs switch off, so the legs that switch off first are made stronger: legs 0 and 1 have two fins in parallel, leg 2 two fins into a 2-fin tail, legs 3 and 4 one fin, leg 5 one fin into a 2-fin tail and legs 6 and 7 a stack of two fins. Together they carry about 1.4 times the 5-fin base current at ff, so the same load moves the delay about twice as far and the steps stay within 1.4 times of each other over the code groups. The line draws 156 uW at tt for a 60.5 ps span at ff (tools/fine_line_sizing.py spot). A stage with graded legs has 34 devices, and the line 546.
