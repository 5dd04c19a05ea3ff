# Misses at the crossings

At ff with 0.665 V and 125 C the fine span falls to 48 ps, against 60 ps at the fast sign-off corner, and the cause has not been studied. The fall code then restores input duties only from 44.90 to 54.38 %, so duty_capture_high misses by 0.6 points at that crossing. A wider fine span at the fast end would restore the margin, and none has been tried.

At ss with 0.665 V and -40 C the line bench stopped in its coarse sweep, where one edge had no tile edge within a quarter period, and at ss with the passives at 0.8 it stopped after its figures on a 1.57 ps spread of the coarse output's rise lag. Whether the line or the bench's acceptance of the coarse edges is at fault is not known yet.
