# Search repeated after a pinned code

At 8 of the 626 insertions of the logic bench's case R1 next_transition_after_pin (ff fit, 3.2 GHz, 45 % input with 8 ps and 55 % with -8 ps of distortion), the only transition that the probes saw was a pol 1 lock point whose fall code sits about 39 ps from its rise code. The search placed the rise code alone and left the fall code to tracking, which walked it to its end. A hand-off moves both codes by the count of the pinned end, so with the other code above 100 no hand-off had room and the code pinned. The search sent on flipped pol and started again from coarse 1, found the same transition and flipped back, and out_of_range followed. The pol 1 point could be held one coarse code further on (rise 123 and fall 46 at 59 ps of insertion). Three more insertions, which the case did not judge because pol 0 had no lock point there, ended the same way.

The search now scans coarse codes 1 to 16 one by one at mid-span fine codes. An early-to-late step is a lock point of the scan's polarity, and a late-to-early step one of the other polarity, which is taken only in the first pass. At each transition both fine codes are found together by successive approximation, the fall detector voting beside the rise detector, and the coarse code walks one unit at a time toward the code that lies past its end. A transition is held once both codes lie between 1 and 125, so the toggle in lock stays off both ends, and the step count is taken from the rise codes at the last two coarse codes. It is given up when the codes need opposite coarse moves, when the walk would turn back or when it would leave the inner span. The scan then continues at the next coarse code, a pass without a lock point repeats in the other polarity, and out_of_range is raised only at the end of the second pass. Codes 0 and 17 are probed only for the step count, so the 2.5 GHz case still raises out_of_range.

The search leaves each code within one step of its lock point, so tracking after it starts at one step a cycle and lock is set at the first reversal, as after a reload. Acquisition still overshoots by two codes, which carried a rise code placed at 125 to its end and into a hand-off in a 2.5 GHz run (ff fit, 8 ps, 45 %). No hand-off is therefore made until the first lock after a search, and a code pushed on against its end sends the search on from the transition that it was placed at, not from coarse 1.

The sweeps of the logic bench (run of 2026-12-24 22:04), with its rule for a lock point in the inner span (logic testbench note, section 2), gave the results below.

| Sweep | Insertions judged | Passed | Longest lock |
|---|---|---|---|
| ff fit, 3.2 GHz, lock | 626 | 626 | 1,124 reference cycles |
| ff fit, 2.5 GHz, no edge crossing in the inner span, out_of_range | 38 of 800 | 38 | |
| ss fit, 3.2 GHz, lock | 626 | 626 | 620 reference cycles |

Synthesis gives 2,631 cells with 518 flip-flops and 14 clock gates, against 2,673 cells with 515 flip-flops before (make synth, run of 2026-12-24 22:06).

The scan later came to start in the middle of the inner span and widen outward, so that the search holds the lock point nearest the middle (design note on the lock point and supply drift). The rest of this note holds.
