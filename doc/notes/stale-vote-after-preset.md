# Stale vote after a preset at ss

In the transistor loop at ss the fall code moved down four steps at the first vote after the preset, although the tile's falling edge was 20 ps early, then up four steps, and the reversal dropped its gear to one step a cycle from the start. The loop never settled in 320 cycles (duty error -3.8 points, dither 9.6 ps). The controller ignored the one vote after a coarse move, but the analog decision_shift takes its word at the controller edge before the vote, so the second vote still held decisions made with the old coarse code. At tt those stale decisions happened to agree with the new ones.

The controller now ignores both votes after a coarse move, a flip or a preset. This is the same two-cycle wait that the search already keeps after each probe.
