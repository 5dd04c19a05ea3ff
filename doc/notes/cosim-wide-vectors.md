# d_cosim port bits of any width

The first build of lubin_ctrl_cosim loaded in ngspice, but the clock never reached the controller and the outputs showed the fall code on the pol and coarse pins. The shim that vlnggen compiles into the library (verilator_shim.cpp, ngspice 45) selects a port bit with `1 << n` on a plain int. The wrapper ports were 39 and 54 bits wide, held by Verilator in 64-bit words, so every bit from 32 up was written and read as bit n - 32. Because the shim maps the first d_cosim node to the leftmost bit, ctl_clk and rst_n were among the lost bits. A 64-bit shift mended that.

The thermometer outputs widen the output vector to 308 bits. Verilator holds a port wider than 64 bits as VlWide, an array of 32-bit words, on which neither shift compiles, and vlnggen passes such a port to the shim's VL_DATA macro with a fifth argument (the word count), which the four-argument macro rejects. The build therefore patches the shim with rtl/verilator_shim.patch. The patch adds bit accessors overloaded for plain integers and for VlWide, makes VL_DATA take the extra argument, and routes every port read and write through the accessors, so any port width works. The Makefile copies the installed shim into build/cosim/src, applies the patch with no fuzz, and stops if the six accessor calls are not all there or any `(1 << ` is left. vlnggen runs from build/cosim, where it finds the patched copy ahead of the installed one.

The deck benches/blocks/ctrl_cosim_tb.sp checks the layout. It reads the codes back through the read port on bits 38 to 53, and it sweeps both fine codes through all 128 values with CODE_FINE writes and compares each of the 254 thermometer lines (bits 54 to 307) with the codes read back. A line that is misplaced or inverted fails the deck, and so does a copy of the RTL whose lines lag the binary codes by a cycle.

vlnggen also names its library after the first source file that ends in `.v`. With only `.sv` sources it writes a file called `.so`, so the build links the wrapper as build/cosim/lubin_ctrl_cosim.v and passes `-sv` to Verilator.
