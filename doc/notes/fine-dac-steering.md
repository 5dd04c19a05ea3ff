# Fine DAC kicked its bias node at every carry

In the transistor loop at tt, locked with rise toggling 93/94 and fall 91/92, every code change moved the tile edges for one cycle: the falling edge by -3.2 to -3.8 ps and the rising edge by -0.7 to -2.6 ps, against steps of about 1 ps. The dither came to 4.53 ps against 4 ps. A DAC leg whose bit was high was cut off by its switch, so its drain rose to vdd. When the bit fell, that charge was dumped into the bias diode node (about 2.7 fF, driving 11 stages), and the stage currents jumped until the node settled.

Each leg now has a second switch, driven by the complement of its bit, that steers the leg current into a dummy diode matched to the bias diode, so the leg drain stays within tens of mV of the bias node. The same code toggle, run open loop on the analog top at tt with the lock codes held (coarse 3), moved the edges by -0.3 to +1.4 ps for one cycle instead, and the settled delays moved by under 0.05 ps. The steering adds 44 devices. The step still varies along the code, and the legs still run in weak inversion.

The steering is not enough at ss. In the transistor loop at ss (commit b41c8ed) the rise code's 79/80 carry, where five bits switch, still moved the rising edge by +2.9 ps for one cycle, which missed the dither, lock and model agreement rows there. A dummy diode that tracks the bias diode's current, or thermometer upper bits, are the next steps.
