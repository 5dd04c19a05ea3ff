# Supply node renamed on a long X line

The first decks with the thermometer fine line never switched it: every stage output sat at ground. The listing of the expanded netlist (`listing e`) showed the fine stages' supply as a node called `{vdd}`, connected to nothing. ngspice turns a node of an X line into a parameter reference when the node has the name of a `.param` (the sign-off header sets `.param vdd`) and stands past about the hundredth node of the line. A test subcircuit with 98 code ports and vdd after them kept its supply, and one with 99 lost it. The old fine line had 17 ports, so the problem never showed.

fine_line and lubin_edge now take vdd and vss right after their clock ports (`in out vdd vss`, and `ref tile pol fall_en ctl_clk vdd vss`), ahead of the 254 code lines, and every deck instantiates them in that order.

The fine line records and the block testbench supply the line from nodes that no parameter shares (vdd_line, vline) and connect it by port name or in the new order, so they run under any header.
