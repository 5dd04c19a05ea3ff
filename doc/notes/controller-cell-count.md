# Controller cell count against its budget

The calibrating controller synthesises to 2,052 ASAP7 cells (`make synth`, slow-corner RVT Liberty with the stock flow's dont_use cells kept out), against a budget of 800. It holds 255 flip-flops, and the kit has no enable flop, so every flip-flop that can hold its value also needs a multiplexer cell in front of it. The stored state and its hold paths therefore take about 500 cells before any function is added.

## 1 Count by part

Each part was synthesised on its own with the script of `make synth`. The rest is the whole count less the parts, and it holds the sequencer, the code registers, the hand-off, the reload walk and the read port. The first column is the RTL and script as they stood at 2,333 cells.

| Part | Cells before | Cells now | Flip-flops |
|---|---|---|---|
| Code table, four entries of 23 bits, two read ports | 620 | 447 | 92 |
| Coarse search and step count | 435 | 410 | 31 |
| Step counts with correction, two codes | 394 | 374 | 48 |
| Gears, two codes | 150 | 146 | 20 |
| Rest | 734 | 675 | 64 |
| Whole controller | 2,333 | 2,052 | 255 |

## 2 Changes

Each change below keeps the ports, the register map and the cosim wrapper as they were. The changes were applied in the order of the table, and each count is of the whole controller. A single ABC run varies by about 30 cells with the order in which the same nets are declared, so a saving under that is not resolved.

| Change | Count after |
|---|---|
| RTL and script as they stood | 2,333 |
| Two-input muxes mapped onto AO22 with one shared select inverter, before the final ABC run | 2,246 |
| Final ABC run with 1,000 rounds of area recovery | 2,191 |
| `opt -full` and `share -aggressive` ahead of mapping | 2,188 |
| Table entry fields, search bracket and count registers, and step-count correction registers without reset | 2,100 |
| Coarse thermometer held inverted | 2,052 |

The library has no multiplexer cell. ABC maps cuts onto library functions, and it cannot connect one leaf to the select of one AND term and its inverse to the other, so every 2:1 mux came out as two cells (typically AO21 and AND2). The techmap rtl/asap7_mux2_map.v places each mux on an AO22 whose inverted select is shared by every bit of a bus.

The only resettable flip-flop in the kit (DFFASRHQNx1) has an inverting output. An AO22 cannot absorb that inversion, so a hold path around a reset flip-flop needs an inverter. Registers whose reset value is never observed now carry no reset and map onto the non-inverting DFFHQx4. In the table, a read of an entry whose valid bit is clear returns zero, which is what the reset fields returned before, because an entry is only ever written together with its valid bit. The search registers are written at the first vote that reads them, and the correction registers of the step counts at the hand-off that starts a correction. The coarse thermometer has no hold path, so it is stored inverted and the flip-flop output drives each port directly.

The reset flags and codes keep their asynchronous reset. The order of events is unchanged, so every output and read result after reset matches the design as it was. Over all the changes the cell area fell from 310 to 286 square micrometres.

## 3 Verification

The unit testbench and the logic bench print the same logs as the original RTL, apart from their run times. The reset test prints unknown_outputs = 0. A bounded check by Yosys (`sat -seq 10`, all inputs free, reset in the first two cycles) found no difference between the original RTL and the mapped netlist. The d_cosim block testbench passes with the library built from the new RTL.

## 4 Changes that did not pay

Several of the reductions considered cost more cells than they save once a mux is one cell.

- One read port for the table. The reload walk reads its entry in every cycle of the walk, and its first cycle uses the entry of the new point directly. Sharing the port with the register read needs 20 capture flip-flops, their load muxes and a bypass for the first cycle, about 60 cells against the 69 of the port. Giving the reload the port outright would change register reads during a reload.
- A shared adder between tracking, hand-off and walk, or between rise and fall. The operand muxes cost as much as the adder they replace, and the two codes move and correct in the same cycle.
- One comparator for the hand-off room in each direction, one subtractor for the search count with swapped operands, and no reset on the gear and search control registers. Each moved the count by less than the spread that ABC shows for the same logic with its nets declared in another order, which is about 30 cells.
- Further scripts. The stock flow's area script and `map -a` gave more cells. `mfs2` after mapping left generic LUTs in the netlist.

## 5 Distance to the budget

The design stays 1,252 cells above 800. The 255 flip-flops with their hold muxes take about 500 cells and the two read ports of the table about 140, so 640 of the 800 are spent before the search, the step corrections, the gears, the code datapath and the register read port add any logic. The register map fixes 23 stored bits for each of the four points, and the four step counts need 28 more. Meeting 800 cells needs a change to the architecture, for example fewer stored bits per point or a single count per code, and that change needs the same design review as any other. Until then the count is reported as it stands.

## 6 Thermometer output registers

The fine codes now also leave the controller as two 127-line thermometer codes, each from an output register that loads the thermometer of the next code when that code changes. With the Yosys 0.69 installed here, `make synth` gives 2,095 cells (256 flip-flops, 289.5 square micrometres) for the RTL of commit 3eb0947 before the change, 43 cells more than the count in section 1. The counts below come from the same script on the RTL with the thermometer outputs.

| RTL | Cells | Flip-flops | Area (square micrometres) |
|---|---|---|---|
| Before the thermometer outputs | 2,095 | 256 | 289.5 |
| Thermometer registers as written first | 3,249 | 510 | 462.1 |
| Thermometer registers held inverted (the RTL as it stands) | 3,047 | 510 | 452.7 |
| Held inverted, loading at every edge (not adopted) | 2,796 | 509 | 424.8 |

The 254 registers have an asynchronous reset, so they map onto the inverting DFFASRHQNx1. Held inverted, as the coarse thermometer is, each register's QN pin drives its port, which saved 202 cells. The load enable still costs a hold multiplexer in front of every flip-flop, because the kit has no enable flop. It changes nothing at the pins, since the next thermometer equals the one held whenever the code does not change, so dropping it would save another 251 cells at the price of clocking all 254 registers every cycle. The enable is kept because the architecture asks for registers that load only on a change. The controller now stands 2,247 cells above the budget of 800.

## 7 Clock gates

The registers that load rarely now sit behind the kit's ICGx1 clock-gating cell, one gate for each group: the two thermometer output groups, each table entry and each stored fall offset, and the lower and upper count of each code's step counts. A gated group loads at every edge that its gate passes, so it needs no hold multiplexer. `make synth` now maps onto the slow-corner LVT Liberty, the flavour that the flow uses, and gives the counts below for runs of 2026-12-23.

| RTL | Cells | Flip-flops | Clock gates | Area (square micrometres) |
|---|---|---|---|---|
| Before the clock gates | 3,047 | 510 | 0 | 452.7 |
| With the clock gates (the RTL as it stands) | 2,640 | 510 | 14 | 411.9 |

The AO22 cells in front of the flip-flops fell from 417 to 184. The controller now stands 1,840 cells above the budget of 800.
