# Forcing a select polarity by an extra tile-path delay

The model bench checks the 55 % duty in each select polarity at 3.2, 4.0 and 5.0 GHz, and picks the polarity by adding a bench-only extra delay to the tile path before the search runs. The first forecast of the polarity assumed that the search starts from pol 0. The search after a freeze starts from the polarity of the point before, and one run at tt locked in pol 1 at 4.0 GHz where pol 0 was forecast. The forecast now carries the polarity from point to point along the order of each run.

The search probes coarse codes 1 to 16 from the middle outward (8, 9, 7, 10 and on) and locks at the first transition whose fine codes it can hold, an early-to-late step being a lock point of the scan's polarity and a late-to-early step one of the other (design notes on the search repeated after a pinned code and on the lock point and supply drift). The forecast follows the same scan with the line law. It is unsure when moving every tile edge by 5 ps either way changes the polarity that it forecasts, because an edge near a probe can move a bracket by a code, or when a lock point lies within 2 ps of the end of its fine window, and such extra delays are not chosen. A polarity can still be out of reach at one frequency, for instance where the fine span cannot hold the duty offset of pol 1. The bench therefore chooses the two extra delays so that the run that carries the reloads changes polarity between points, then so that the runs together reach as many (frequency, pol) cases as possible. A case that neither run reaches is preset by the register port at its first visit, in place of the search, and the bench prints how many cases were preset (preset_cases).
