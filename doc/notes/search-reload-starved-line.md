# Search and reload faults of the varactor runs on the starved line

Two controller behaviours seen in model runs on the varactor fine line were looked for again on the starved line, and neither occurs there.

The first was a search at tt, 3.2 GHz, 55 % input and 18 ps of extra tile-path delay. It took pol 1, tracked until the fall code ran out, went on to the next transition in pol 0, was sent back to pol 1 by the first two probes there, and raised out_of_range about 1,450 cycles after reset. On the starved line the same case locks in pol 0 after 636 cycles. With 296 ps of extra delay, where the search takes pol 1 at 3.2 GHz, it locks in pol 1 after 716 cycles with no out_of_range, because the fall code holds the 55 % offset beside the rise code and no code reaches its end during acquisition. The return to the first polarity can still happen in lubin_search, because a search sent on to the next transition starts again from probes 1 and 16, and a late first probe with an early second one brackets a lock point of the other polarity and flips pol back. It needs a lock point that a fine code cannot hold, which no model case on the starved line gives.

The second was a reload into a stored pol-1 entry from pol 0, after which both codes kept moving four steps a cycle and lock never set. Four-step moves after a reload need the gears to be cleared again after the reload is done, which only a hand-off before lock, a new search or a runaway does. On the starved line every reload of the model bench relocked, including those that change pol in either direction, as the table below shows (reference cycles from the freeze release).

| Reload | tt | ff |
|---|---|---|
| 5.0 to 4.0 GHz | 117 (pol 0 to 1) | 93 (pol 1 to 0) |
| 3.2 to 4.0 GHz | 173 (pol 0 to 1) | 101 (pol 1 to 0) |
| Longest of the six | 197 | 101 |
