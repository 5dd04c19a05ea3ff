# Gated registers missed their reset in Verilator

With the thermometer output registers behind their clock gates, the logic bench failed case lock_from_reset_pol0: at 29 controller edges the 254 lines no longer matched the binary codes, from the first cycle after reset. The Icarus reset test still passed.

Verilator starts every flip-flop at zero. reset_n is the output of the reset synchronizer, so it started at zero and never fell when the benches held rst_n low from time zero, and no asynchronous reset event reached the registers. An ungated register still takes its reset value at its first clock edge, because its `if (!reset_n)` branch runs on every edge. A gated register sees no edge until its code moves, so it kept the zeros it started with. Icarus starts the synchronizer at X, and the change from X to 0 counts as a falling edge there.

A first repair enabled each gate of a register group with a reset while reset was asserted. That clocked every gated register at the edge that released its reset, which became the design's tightest removal check (18.7 ps at the fast Liberty corner), and it carried a term into silicon that only the simulator needed. The terms are gone. Every bench now starts with rst_n high, holds it high over at least two ctl_clk edges so that the synchronizer rises, and then pulls it low, so reset_n falls and resets the gated registers as it would on silicon (lubin/deck.py, preset_stimulus, the model's sequences, the logic bench and the controller unit test).
