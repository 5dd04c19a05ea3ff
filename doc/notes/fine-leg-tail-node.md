# Stacked fine legs stopped the operating point

The first stacked legs of the digitally starved stage were two one-fin devices in series with both gates on the code line. With the leg off, the node between the two devices is held by nothing but leakage. Every operating point of the fine line with the tile buffer then failed at tt and ff whenever some legs were off (codes 64/64, 127/127 and 0/127), through gmin stepping, source stepping and the transient start, while it converged at ss, where leakage at 125 C is higher, and at codes 0/0 with every leg on. The same line with one-fin legs converged at these codes at every corner. A `.nodeset` on the stage outputs and the stack nodes did not help, and only a shunt of 10 Gohm on every node (`rshunt=1e10`), or KLU together with the nodeset, brought it in. No bench of the project sets either.

Each stacked leg now keeps its code device next to the starved node and puts an always-on device on the rail side, with its gate on the opposite rail. The tail node is then at the rail while the leg is off, and the leg carries the same current as before when it is on. With that change and the same nodeset on the stage outputs, the operating point converged at tt, ss and ff at the three code pairs without any option (design probe runs, schematic). The always-on tail also grades the legs, since its fin count sets the strength of a stacked leg (see the note on unit leg power).
