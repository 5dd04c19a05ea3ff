# XSPICE bridges of 200 ports or more

The first deck that passed all 254 thermometer lines of the controller through one dac_bridge stopped while ngspice 45 set up the circuit, with "realloc: can't allocate -2147483648 bytes" or a segmentation fault. A bare deck with a single adc_bridge or dac_bridge of n ports behaves the same for every n tried from 200 up (200, 210, 254, 300) and runs at 199 and below. d_cosim is not affected and takes its 308 outputs in one instance.

controller_block and the d_cosim block testbench therefore give each thermometer code a bridge of its own, 127 ports of the same dac_bridge model with 10 ps edges, beside the bridge of the other outputs. Where a deck does not name the thermometer lines (the behavioural loop), they end on digital nodes that nothing reads, which d_cosim accepts without a warning. A deck that lists fewer outputs than the library has runs too, but d_cosim then prints a count mismatch, so every output is listed.
