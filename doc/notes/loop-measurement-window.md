# Loop figures failed on a swallowed preset pulse

The first transistor loop at tt ran to its end, but the measurement stopped with no tile edge within half a period of a reference edge. The tile clock had a power-up edge during the supply ramp, and about 7.3 ns into the run one pulse was missing. That was where CODE_COARSE landed and moved the coarse code by four units at once. A multi-unit drop shortens one phase by the whole delay change, as the coarse line testbench shows, so the pulse was swallowed.

The loop bench now measures from two controller cycles after the preset codes land (cycle 52 at 5.0 GHz), in the model and on transistors alike. The preset is the bench's start, not part of the settling, and cycle numbers still count from the first reference edge.
