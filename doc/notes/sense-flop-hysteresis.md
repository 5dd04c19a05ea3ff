# Sense flop hysteresis from the latch input stack

The first sense_flop had the SR latch inputs (outl, outr) on the upper device of each NAND2 pull-down stack. The gate capacitance of that device then depended on the latch state, because the node under it floated near vdd less a threshold when the latch held one value and sat at ground when it held the other. Near the decision threshold the amplifier resolves slowly while the full-swing inputs swap, so this small load difference decided the outcome. Sweeping the tile edge early-to-late and back gave flip points 0.6 to 1.5 ps apart.

The latch inputs now drive the lower device of each stack, whose source is ground, so their gate load no longer depends on the latch state. A 1-fin bridge device between the two input-pair drains (gate at vdd) gives the side whose input has fallen a path to ground, so the amplifier cannot be left floating after the inputs swap. Without the bridge the hysteresis was 1.4 ps. With both changes the two sweep directions flip at the same tile position within the 0.05 ps sweep step.
