# d_cosim bits above 31 aliased onto the low bits

The first build of lubin_ctrl_cosim loaded in ngspice, but the clock never reached the controller and the outputs showed the fall code on the pol and coarse pins. The shim that vlnggen compiles into the library (verilator_shim.cpp, ngspice 45) selects a port bit with `1 << n` on a plain int. The wrapper ports are 39 and 54 bits wide, held by Verilator in 64-bit words, so every bit from 32 up was written and read as bit n - 32. Because the shim maps the first d_cosim node to the leftmost bit, ctl_clk and rst_n were among the lost bits.

The build now copies the shim into build/cosim/src with `1ULL <<` in place of `1 <<` and runs vlnggen from build/cosim, where the script finds the patched copy ahead of the installed one. The ngspice deck benches/blocks/ctrl_cosim_tb.sp reads the codes back through the read port on bits 38 to 53 and fails if any bit is misplaced.

vlnggen also names its library after the first source file that ends in `.v`. With only `.sv` sources it writes a file called `.so`, so the build links the wrapper as build/cosim/lubin_ctrl_cosim.v and passes `-sv` to Verilator.
