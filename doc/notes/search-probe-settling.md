# Search probes read half-stale words

The first search voted two edges after each probe code was set, reading the word that the controller's input register took one edge after the change. The unit testbench passed, because its behavioural line moves the tile edge at once. The logic bench line does not: edges already in flight through the lines, the code retiming at the line and the one-cycle offset of the decision shift register leave the first three or four decisions of that word on the old code. A word of 00001111 (four ones) is a tie, which the search took as late, so the lock point at coarse 8 and fine 64 was missed, the search went on to the other polarity and counted 40 fine steps a coarse step on a line of 29.3.

Each probe now waits two edges and votes at the third, so the voted word holds only decisions taken after the first full cycle on the new code. Tracking keeps its one-cycle latency, since its moves are small and its gear already skips the stale vote in the half-rate gear. The longest search, with both polarities, one coarse walk and the step count, takes about 130 controller cycles (1,040 reference cycles), inside the 2,048 of the lock-from-reset row.

The same latency made a code look pinned during acquisition. A four-step move to the end of the span is followed by two stale votes that still push outward, so the first push sent the search on to the next transition too early. The next transition is now taken at the fourth push with no coarse move possible.
