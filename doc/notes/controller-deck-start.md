# Start of the controller deck

The first transistor runs of the synthesised controller (write_spice onto the kit's cell netlist, about 32,000 BSIM-CMG instances) never reached their first clock edge. Each cause and its fix is below, in the order in which they were found. The runs were made at tt on one thread, with the controller's inputs held and ctl_clk driven from an ideal source.

| Start | Cell netlist | Result |
|---|---|---|
| operating point | extracted (.sp) | still in gmin stepping after 15 minutes; the word and register inputs were floating |
| operating point, every input driven | extracted (.sp) and schematic (.cdl) | gmin stepping for more than 7 minutes, stopped |
| power-up from zero with `uic`, 50 ps and 200 ps supply ramps | extracted (.sp) | singular matrix at an inner node, timestep too small at 34 ps after 60 s |
| the same | schematic (.cdl) | timestep too small at 17 ps and 134 ps, about 4 minutes each |
| the same, with each cell's extracted wiring on its nets | schematic (.cdl) | timestep too small at 31 ps |
| every cell net set from the gate-level state with `uic` | schematic (.cdl), wiring added | timestep too small at 34 ps and 50 ps |
| every cell net and every inner net set, inner nets from an operating point of each cell at its input setting, 20 ps largest step | schematic (.cdl), wiring added | timestep too small at the first clock edge (872 ps) |
| the same, itl4=100, or Gear integration | schematic (.cdl), wiring added | the same at 872 and 879 ps |
| the same, 10 ps largest step | schematic (.cdl), wiring added | timestep too small at the first falling clock edge (1.1 ns) |
| the same, 5 ps largest step | schematic (.cdl), wiring added | runs, 1.5 ns in 229 s |

The extracted netlist stops at power-up on a singular matrix at an inner node of a device, so the deck takes the kit's schematic netlist and gives each cell's signal nets an even share of that cell's extracted wiring capacitance (3.5 fF for DFFASRHQNx1, 0.3 fF for INVx1). Without any capacitance on the inner nets, the transient also stalled.

The operating point of the whole controller starts with a singular matrix on the inner nodes of BSIM-CMG devices and falls back to gmin stepping, which takes longer than the run itself. A start from zero switches every cell at once, and one from the net levels alone leaves each cell's inner nets at zero against their inputs. Both stall within the first 50 ps.

The deck now starts from a consistent state. The gate-level run gives the level of every net, and the inner nets of each cell take their voltages from one operating point of a small deck holding one instance of each cell at each input setting that occurs (about 220 settings, 20 seconds), with each flip-flop's slave node held at its state there. Every clock net starts low, so the masters are open and the slaves hold. With that start the deck still stopped at the first clock edges with a largest step of 20 ps or 10 ps, and runs with 5 ps.

The first analog deck wrote the tree's kit buffers with the port order of the extracted netlist (VSS VDD A Y) against the schematic netlist's (A VDD VSS Y), so the leaves swung 0.34 V and the tree drew nothing. Every kit instance is now written from the port order of the cell it names, and the bench prints the swing at the leaves of both decks.

The deck of commit 9095eea also carried switches meant to hold each slave node until 300 ps, but they were written to new nodes beside the cells (x12_SH in place of x12.sh) and held nothing. The state was held by the initial conditions alone, which the check of the codes after every edge confirmed, and the switches were removed. A power bench run without them (signoff sim, 2026-12-24) gave the figures of the CI run.
