# Misses at the crossings

On the current-starved fine line, at ff with 0.665 V and 125 C the fine span fell to 48 ps and duty_capture_high missed at 54.38 %; at ss with 0.665 V and -40 C the line bench lost a tile edge in its coarse sweep; and at ss with the passives at 0.8 it stopped after its figures on a 1.57 ps spread of the coarse output's rise lag.

Fix: the thermometer fine line. In the runs of 2026-12-23 14:50 (commit c0910d3, make crossings, schematic) its span at ff, 0.665 V, 125 C is 78 ps and the duty capture holds 39.52 to 58.56 %, and the line bench runs clean at slow and cold.

Still open: at ss with the passives at 0.8 the bench again prints every figure, each row met, and then stops, because the rise delay at coarse 12 spreads by 1.55 ps over its edges in the 3.2 GHz sweep, against the 1 ps that the bench accepts. The first edge through a new turn comes out off the settled delay, and with low passives that edge is further off; whether the line or the bench's acceptance is at fault is not known yet.
