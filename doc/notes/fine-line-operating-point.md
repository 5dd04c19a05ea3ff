# Operating point of the fine line

At ff (-40 C) the operating point of the current-starved fine line with the tile buffer failed from a zero start. Gmin and source stepping both failed and every node came back as NaN, while the same deck converged at tt and ss. A `.nodeset` on the stage outputs, the virtual rails, the bias nodes and the DAC legs brought it in at every corner.

The digitally starved line has no bias node, but its operating point still fails from a zero start at some code pairs, for example at tt with rise code 56 and fall code 64, with the transient start ending on a time step too small. A `.nodeset` that sets the stage outputs alternately low and high from the line input, and the starved nodes up and dn to vdd and 0, brought in all 765 code pairs of a sweep at tt, ss and ff, but not the ff run at rise code 0 and fall code 64 with 15 mV offsets from seed 3 (tools/fine_line_sizing.py seeds, design probe version). The code-sweep deck and tools/fine_line_sizing.py therefore ramp the supply and the code lines from zero in 50 ps and start the transient with `uic`, as the decks of lubin/path.py and the fine line records already do, and the held-clock leakage run reads the current after 2 ns of transient instead of an operating point.
