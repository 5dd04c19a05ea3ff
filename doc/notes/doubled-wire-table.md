# Line table at ss with doubled wire loads

With every wire load doubled at ss the loop bench once stopped in its own line table: on the current-starved fine line one fine setting's falling tile edge still moved by 6.8 ps across the measured periods, so the table refused it as not steady. The line bench stopped in the same run on a 1.7 ps spread of the coarse output's fall lag at code 7.

Fix: the thermometer fine line, which has no analog node to settle. In the runs of 2026-12-23 14:50 (commit c0910d3, make wire-loads, schematic) the loop bench's table was steady with doubled wires, and the loop met every loop row (settling 164 cycles, skew -3.15 ps, dither 0.82 ps, duty_45 +0.58 points).

Still open: the line bench with doubled wires stops in two places, found by replaying its analysis on the stored waveforms of that run.

- The 5.0 GHz spot at coarse 16 gives 996.8 ps, against 963.1 ps at code 16 and 1002.9 ps at code 17 in the 3.2 GHz sweep. The line at code 16 is about four 5.0 GHz periods long with doubled wires, and the spot's measured edge launches one period before the code moves on to 17, so it reaches unit 16 after the move and takes nearly the delay of code 17. This is the bench's timing: a spot hold that lets the measured edge pass its turn before the next code is the fix, not made yet.
- In the hand-off run, the move down from coarse 3 to 2 with the fine codes lands while a tile pulse is beyond unit 2, and that pulse is lost: the tile clock rises at 4222.8 ps and next at 4615.4 ps, a missing cycle and no runt. At the slow corner with the wires as drawn the same move loses nothing. The hand-off then finds no tile edge where the settled delay puts one, and stops. This belongs to the hand-off timing that the project's row handoff_error holds open (the change must travel behind the boundary edge).
