# Tracking overwrote the codes of a restarted search

When a code pinned at an end during acquisition sent the search on to the next transition, the controller loaded the search's first codes and, in the same cycle, took the tracking push on the pinned code. The tracking branch came later in the code update and won, so the new search probed from the pinned code (rise 0 or 127, or a leftover value) instead of mid-span. The logic bench's R1 case next_transition_after_pin showed it, and one insertion (67 ps, -8 ps distortion) locked only because of it.

The search load now comes after the tracking and hand-off updates and wins over them. With the fix that insertion also ends in out_of_range, for the two causes that the pending list gives under logic_miss_next_transition_after_pin.
