# Fine codes changed under edges already inside the line

The fine codes reached the DAC as soon as the controller drove them. At a coarse hand-off the coarse unit takes its new control only at its own low phase, so edges that had already passed the changing unit met the new fine codes with the old coarse path, and left up to a coarse step early. The bits of a code also moved at slightly different instants, which let a carry such as 63/64 pass briefly through codes near 0 or 127.

Each fine bit now passes a clocked-inverter latch inside the line. The rise latches are transparent while in is low and the fall latches while in is high, so each code changes just after an edge that it moves has entered the line, all seven bits together, and the next such edge meets the new code at every bank. Because the banks are capacitors that change no bias, an edge that is already inside the line when a code changes sees part of the old and part of the new capacitance, and lands between its old and new delay.

The latches act on edges as they enter the fine line. An edge that is in the return path of the coarse line when a hand-off is driven has passed the changing unit and still meets the new fine codes, so such an edge can land up to one coarse step from its settled place. This happens only when the code change falls within the return-path delay of that edge (about one NAND delay per unit behind the turn), and the fine line has no coarse code to tell it apart. The hand-off runs of the line testbench show whether the controller needs to time its hand-offs to avoid that window.
