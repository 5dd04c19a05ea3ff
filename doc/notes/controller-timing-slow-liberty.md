# Controller timing at the slow Liberty corner

The first runs of the stock flow on the clock-gated controller left the slow corner (the kit's SS Liberty, 0.63 V and 100 C) far from the 1.6 ns period of ctl_clk. Each cause and its fix is below, in the order in which they were found.

| Cells and constraints | Stage | Worst setup slack (ps) | Where |
|---|---|---|---|
| RVT with adder cells, port input delay a quarter period | synthesis, ideal clock | -634 register to register, -1,061 from the port | fall thermometer group and its gate enable |
| LVT with adder cells, the same constraints | placement | +14 register to register, -355 from the port | the same |
| LVT with adder cells, port input delay 100 ps | clock tree | none, the repair stopped (ODB-1200) | a half adder's second output |
| LVT and SLVT with adder cells, codes within one reference period | clock tree | -141 | every code output |
| LVT without adder cells, codes within two reference periods | global route | +16.5 (hold +10.1) | |

The longest paths run from the register port or a code register through the hand-off decision, the step-count multiplexer and the saturating adder of a fine code into the thermometer of its next value and the enable of that group's clock gate, about 55 cells deep. On RVT cells that path took 2.19 ns at the slow corner. The flow now uses LVT cells, which meet it with the repair of the stock flow.

The register port was first given a quarter period of input delay. The port is synchronous to ctl_clk, so its master launches from flops on the same clock, and the constraint now gives it 100 ps, about the word register's clock-to-output at ss.

The timing repair after the clock tree stopped with ODB-1200 on the second output of a half adder, which the kit's adder map puts into synthesis. The design is synthesised without that map, and the flow closed with ordinary cells.

The code outputs were first held to one 5.0 GHz reference period from ctl_clk at the port. The clock tree alone takes about 205 ps at the slow corner, so no code could meet it. The codes are now held to two reference periods. The loop and model decks give the controller 10 ps from clock to output, so in silicon each first word after a move carries one or two more stale decisions at the slow corner than the decks show. The case stands on the pending list as code_output_latency.
