# Forcing a select polarity by an extra tile-path delay

The model bench checks the 55 % duty in each select polarity at 3.2, 4.0 and 5.0 GHz, and picks the polarity by adding a bench-only extra delay to the tile path before the search runs. The first forecast of the polarity assumed that the search starts from pol 0. The search after a freeze starts from the polarity of the point before, and one run at tt locked in pol 1 at 4.0 GHz where pol 0 was forecast. The forecast now carries the polarity from point to point along the order of each run.

The search brackets a lock point of the other polarity only from its first two probes (late at code 1 and early at code 16), and every later disagreement brackets one of the present polarity. Where the inner span (codes 1 to 16) lies within a few ps of a whole number of periods, the first two probes agree and the other polarity cannot be reached at that frequency by any extra delay. The bench therefore chooses the two extra delays so that the run that carries the reloads changes polarity between points, then so that the runs together reach as many (frequency, pol) cases as possible. A case that neither run reaches is preset by the register port at its first visit, in place of the search, and the bench prints how many cases were preset (preset_cases).
