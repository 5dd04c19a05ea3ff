# Runs of the hand-off edge error

handoff_error is the project's own row. It limits the largest tile edge error around a coarse hand-off to 2 fine steps of the settled line. The line bench hands the coarse code over at coarse 2, 8 and 15 in both directions at 5.0 GHz and prints the largest error in fine steps. All figures are schematic figures of the line bench.

| Run | What was run | What it gave |
|---|---|---|
| 1 | Current-starved fine line with one DAC bias pair for all stages, fine pins changed in the line input's phase just before the first edge through the new coarse path reaches the fine line (commit 6971a51, 2026-12-22) | 37 to 53 fine steps over the corners; at tt a down hand-off from coarse 3 to 2 moved the tile edge by 44 steps (13.5 ps) |
| 2 | The same design in the sign-off run of commit e6e6dcc (2026-12-22) | 35 to 53 fine steps |
| 3 | Thermometer fine line, coarse and fine pins moved together as the controller's output registers drive them (commit 3623ef6, whole .ci/run of commit 9095eea, 2026-12-24) | 38.9 at tt, 41.7 at ss and 37.3 at ff |

None of the three changes the cause, which the design note on the hand-off edge in flight gives. The fine line takes 250 to 400 ps to pass an edge while edges follow each other 90 to 110 ps apart at 5.0 GHz, so every code change meets edges already inside the line, and no instant for a change at the line input leaves every edge in flight on one setting. Retiming the pins at the line input cannot meet the row. The fix needs codes that follow the edge through the line, for example codes latched per stage group by the stage's own input phase (architecture, section 3). That is a change of the fine line and its code registers, which comes after every row of the specification, so the row stays on the pending list with its best figure of 37.3 fine steps (ff) and 41.7 at its worst corner (ss).
