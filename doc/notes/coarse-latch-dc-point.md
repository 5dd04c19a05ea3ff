# Coarse and select latches have no usable DC operating point

The first line deck at the ff corner (-40 C) stopped in the operating point: gmin stepping, source stepping and the transient operating point all failed. A single coarse_unit held with in high settled on the metastable point of its latch (pass and turn both near 0.39 V), and eighteen of them in a chain did not converge at all. Every latch that holds at time zero has three DC solutions, so the solver can pick the wrong one or none.

The fix is in the benches. They start with `uic` and ramp the supply from zero in 50 ps, so every latch powers up into a definite state, and a unit whose input never goes low afterwards keeps that state. The last coarse unit takes its own forward output as its return input, so a pass state left in its latch still returns the clock. Any deck that includes coarse_line or ref_select must start the same way.
