# Preset writes and the divider's start phase

The controller releases its internal reset two ctl_clk edges after rst_n rises, and ignores register writes until then. The register stimulus therefore holds CODE_FINE over edges 2 to 4 (edge 0 is the first ctl_clk edge as the model's divider gives it, and rst_n is low for edges 0 and 1), then writes CODE_COARSE, STEP_RISE and STEP_FALL. A write to a count moves no code, so tracking runs on through it.

A first version held each of the later writes over one edge. In the transistor loop at ff the TSPC divider started three reference cycles ahead of the model's divider, its edges fell outside the single-edge windows, and CODE_COARSE was never taken while the fine preset was. Each later write is now held over two edges (at least one and a half controller periods), so it lands at one edge whatever phase the divider starts in. The loop bench reads the moment at which the transistor deck's code pins first hold the preset and counts the landing cycle from there, because that moment can be a controller cycle later than in the model. Address and data change only while reg_write is low.
