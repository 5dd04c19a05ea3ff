# Preset writes and the reset synchronizer

The controller releases its internal reset two ctl_clk edges after rst_n rises, and ignores register writes until then. A stimulus that writes CODE_COARSE and CODE_FINE at the two edges straight after reset loses both. The register stimulus therefore holds CODE_COARSE over edges 2 to 4 and CODE_FINE over edges 5 and 6 (edge 0 is the first ctl_clk edge, and rst_n is low for edges 0 and 1). In the model run CODE_COARSE lands at edge 4 and CODE_FINE at edge 5, both inside the four-cycle wait that ends at edge 8. Address and data change only while reg_write is low, so a stimulus whose edge estimate is off by up to a quarter period still writes clean words.
