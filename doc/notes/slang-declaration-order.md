# Signal used before its declaration

Yosys stopped in read_slang with "identifier 'rise_early' used before its declaration" although Verilator and Icarus had built the same lubin_ctrl. The search instance used rise_early, which was declared further down next to the gears. SystemVerilog requires a declaration ahead of any use, and only slang enforces it. The declaration now sits with the search signals, ahead of the instance, and `make synth` is run with every RTL change alongside the unit testbench.
