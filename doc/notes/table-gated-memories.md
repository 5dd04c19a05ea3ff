# Table entries inferred as memories under their clock gates

The first gated code table wrote `coarse_entry[k]` and the other unpacked arrays from four always_ff blocks, one for each entry's gated clock. Yosys read each array as a memory with four write ports on four clocks, could not map it to flip-flops, and `make synth` left four `$mem_v2` cells in the netlist, which it counted as cells of unknown area.

Each entry now keeps its fields in registers declared inside its generate block, and the arrays are only wires onto them. `make synth` maps every bit to a flip-flop again and stops when a `$mem` cell is left in the statistics.
