# Attempts on the CI time

The project's aim was a whole `.ci/run` under 150 CPU-minutes (user plus system time of `time bash .ci/run` on a clean clone). It is now a wall time of under 80 minutes on eight cores, against CI's limit of 120.

| Attempt | Commit | What was tried | What it gave |
|---|---|---|---|
| 1 | 83cabe5 | Model bench: lock from reset at the start of each DVFS sequence, shorter segments, xtrtol=3 and a wider switch of the boosted cells (design note on the model bench's run time) | Behavioural runs from 538 to 666 CPU s a corner to 268 to 336 (328 to 336 in the sign-off run of 68fa838), figures within their noise |
| 2 | d50929d | Loop bench table in shared runs (nine fine codes in two runs in place of five in five) | Table and detector runs 224 to 252 s wall a corner beside each other, against 264 to 317 s for the five-code table with the detector run |
| 3 | tt only, not kept | Transistor loop at a 2 ps step in place of 1 ps | Time of the transistor run about halved, but the settling at tt moved from 117 to 94 cycles and the model agreement to 23.4 %, so the step stays at 1 ps |
| 4 | tt only, not kept | Transistor loop with reltol 2e-3 | Identical figures and identical time points, because every point sits at the 1 ps step limit |
| 5 | after 06385e1 | Line tables without the decision shift registers, fine settings in the run of the isolated pulse, seven periods from power-up, six after a fine-code change and two measured edges (design note on line tables in fewer and lighter runs) | Loop table 625 to 353 CPU s at tt, 510 to 257 at ss and 661 to 314 at ff on one shared core, fitted delays within 0.07 ps of the old tables. Table and detector runs 275 to 284 CPU s a corner in the model bench and 342 to 386 in the loop bench on a loaded machine, so the aim of 180 is not reached |
| 6 | e1aab6e | Transistor loop at a 1.9 ps largest step in place of 1 ps, from the comparison in runs/loop_time_step.md | The transistor run took 917 s against 1,696 s at tt and 832 s against 1,605 s at ss on the current-starved line, with skew, dither and duty within 0.6 ps or 0.5 points and settling 15 to 40 cycles off |
| 7 | e1aab6e | Thermometer fine line (546 instances against 174) with the 1.9 ps loop step; `signoff run -j` set to the core count so that a two-core machine runs two jobs at a time | Single-bench runs on a loaded machine: loop 1,958 to 2,186 CPU s a corner, line 1,187 to 1,218, model 641 to 777, mismatch about 190. With the line fault's three reruns of the line bench that sums to about 280 CPU-minutes for a whole run, so the aim is not reached |
| 8 | 849aeda | KLU in place of Sparse 1.3 in every deck of sign-off ([spice] options; the same tile edges within 0.001 ps on a slice of the transistor loop, 6 % less time there and on the fine sweep), and the open-loop tables of the loop and model benches at the transistor loop's 1.9 ps step in place of 1 ps (delays 0.85 to 1.03 ps longer at tt, differences within 0.15 ps) | Whole run 187.8 CPU-minutes (user 185.8, system 2.0) in 34.4 minutes on eight cores against 238.5 at 5fb760a: loop 1,328 to 1,469 CPU s a corner (tables 265 to 275), model 468 to 488, line 845 to 872, mismatch 134 to 152; the aim is not reached |

The whole run of commit 68fa838 took 189 CPU-minutes (206 at 6c88dad). The whole run of commit e6e6dcc, with attempt 5 and with the line and mismatch benches and the line fault added, took 208 CPU-minutes (user 207.2, system 1.3) in 46.0 minutes on eight cores. Its three loop benches used 106 CPU-minutes (86 of them in the transistor loops), the model bench 28, the line bench 33 and the mismatch bench 12, and the remaining 28 or so went to the two faults' reruns, the logic bench, the build and the tests. The item stays on the pending list as ci_cpu_time.

The whole `.ci/run` of commit 5fb760a, with attempts 6 and 7, took 238.5 CPU-minutes (user 236.5, system 2.0) in 54.4 minutes on eight cores. The thermometer line costs more than the 1.9 ps step saved: the line bench doubled, and the line fault reruns it at every corner.

The whole `.ci/run` of commit 849aeda, with attempt 8, took 187.8 CPU-minutes (user 185.8, system 2.0) in 34.4 minutes on eight cores and ended SIGNOFF OPEN with both planted faults caught (414 s). The loop benches took 69 CPU-minutes, the line benches 43 and the line fault's three reruns of the line bench about as much again, the model benches 24 and the mismatch benches 7.

Analysis. The plan's own bench budgets (architecture, section 4) add up to more than the aim: loop 30, line 8, model 10, mismatch 5 and jitter 5 CPU-minutes at each of three corners, power 10 and logic with the flow 15, which is about 200 CPU-minutes before any planted fault, and a fault reruns its bench at every corner (the line fault alone adds the line bench's three corners again). With the benches at their plan the whole run would take about 220 CPU-minutes, so the aim of 150 holds only with every bench well under its plan. Today the loop, model and mismatch benches are under their plans and the line bench is not: its runs all carry the 546-instance fine line, and 93 % of a transistor run's time goes to the matrix loads, where the devices are evaluated (ngspice's own accounting on a 2 ns slice of the transistor loop at tt: 36.4 of 39.2 s, 3.9 Newton iterations a time point), so a smaller bench needs fewer simulated periods, not solver settings. The item stays on the pending list as ci_cpu_time with its best figure, 187.8 CPU-minutes; on two cores that is about 94 minutes of CPU time a core, inside CI's 120-minute stop but with less margin than the aim gives.

A second whole `.ci/run` on a clean clone of commit d333429 (documents and the pending list changed since 849aeda) took 193.0 CPU-minutes (user 191.0, system 2.0) in 35.5 minutes, with every figure as in the run of 849aeda and the loop benches at 1,364 to 1,515 CPU seconds a corner: the same work costs about 3 % more or less from run to run on this machine.

A third whole `.ci/run` on a clean clone of commit 34b3e99 (the model bench's duty at rest and the third planted fault, circuit_detector_sense_fins, which reruns the model bench at the three corners) took 231.1 CPU-minutes (user 227.8, system 3.3) in 45.4 minutes, with every bench figure as in the run of 849aeda and the three faults caught in 902 s of wall time. The machine carried more jobs at once, so every bench took longer than before: loop 1,500 to 1,648 CPU seconds a corner, line 879 to 918, model 496 to 521, mismatch 142 to 153, logic 49 s. The model fault adds about 25 CPU-minutes by itself. This run is not an attempt on the time: nothing was done to shorten it.

The whole `.ci/run` of commit 09d945e, with the flow bench and the layout fault added, took 55.4 minutes of wall time on eight cores (327.5 CPU-minutes: user 321.5, system 6.0) and caught all four planted faults in 1,170 s. It meets the wall-time limit of 80 minutes, so the item has left the pending list. Every bench took more CPU time than in the run of 34b3e99 (loop 1,738 to 1,906 CPU seconds a corner, line 1,139 to 1,202, model 576 to 629, mismatch 176 to 182), because the flow bench's two threads ran beside eight ngspice jobs.

The whole `.ci/run` of commit 9095eea, with the power bench added, took 61.8 minutes of wall time on eight cores (395.6 CPU-minutes: user 389.2, system 6.4) and caught all four planted faults in 1,162 s. The power bench took 1,514 s of wall time and 3,096 CPU seconds, and the main sign-off ended with it, because sign-off starts the benches without corners after those with corners. The loop bench took 1,897 to 2,100 CPU seconds a corner and the line bench 1,228 to 1,247.

The whole `.ci/run` of commit b13d364, with the routed code latency in the loop and model decks, the model at a 0.5 ps largest step and the flow bench's arrival run, took 76.2 minutes of wall time on eight cores (4,570 s; 466.7 CPU-minutes: user 457.5, system 9.2) and caught all four planted faults in 1,265 s. It meets the 80-minute limit with less margin than the earlier runs. Sign-off started the flow bench 27 minutes into the run, and the bench took 1,700 s of wall time beside the other jobs (1,432 s alone), so the main sign-off (3,204 s) ended with it. The loop bench took 2,020 to 2,228 CPU seconds a corner, the model bench 876 to 941, the line bench 1,229 to 1,247, the jitter bench 402 to 434 and the power bench 3,290. This run is not an attempt on the time.
