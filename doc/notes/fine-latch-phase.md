# Rise code latched too close to its edge

The code latches were first transparent in the phase that precedes the edge each code moves, so the rise latches opened when in rose and closed when it fell. A rise code that arrived early in the high phase had only about 80 ps to pass the latch, its line driver and the varactor line before the falling edge entered the line, and the first stages met lines that were still moving. The rise delay then depended on which bits had changed, and the rise steps in the code sweep alternated with the bit pattern.

The phases were swapped. The rise latches are now transparent while in is low and the fall latches while in is high. A code now changes just after an edge that it moves has entered the line, and it has a whole phase to settle before the next such edge. The edge that entered just before the change may meet part of the new code in its later stages and lands between its old and new delay.
