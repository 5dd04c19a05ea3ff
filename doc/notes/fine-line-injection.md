# Varactor lines kick the edges inside the line

The varactor lines swing the full supply, and each varactor couples its line into a stage node. When both codes cross 63/64 together, the edges that are inside the line or enter it in the first cycle after the change land up to 10.6 ps (tt), 13.4 ps (ss) and 6.4 ps (ff) past their new settled delay, against steps of 0.5 to 0.7 ps. From the second cycle on the edges sit within 0.41 ps (tt) and 0.38 ps (ff) of their settled delay, but at ss a change 80 to 100 ps after the clock rises still leaves an edge 6.2 ps off in the second cycle.

This is not fixed. The lines of one code kick the edges of the other code, which the latches do not hold back, and the opposite-going lines of a carry do not switch at exactly the same time. Slower, matched line drivers or a bank that switches a capacitor to a node held at the stage level would reduce the kick.
