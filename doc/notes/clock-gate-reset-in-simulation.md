# Gated registers missed their reset in Verilator

With the thermometer output registers behind their clock gates, the logic bench failed case lock_from_reset_pol0: at 29 controller edges the 254 lines no longer matched the binary codes, from the first cycle after reset. The Icarus reset test still passed.

Verilator starts every flip-flop at zero. reset_n is the output of the reset synchronizer, so it starts at zero and never falls, and no asynchronous reset event reaches the registers. An ungated register still takes its reset value at the first clock edge, because its `if (!reset_n)` branch runs on every edge. A gated register sees no edge until its code moves, so it kept the zeros it started with. Icarus starts the synchronizer at X, and the change from X to 0 counts as a falling edge there.

Each gate of a register group with a reset (the two thermometer groups and the four step counts) is now also enabled while reset is asserted. In silicon this only clocks registers that the reset already holds. The logic bench then passed again with the two listed misses, and the reset test gave unknown_outputs = 0.
