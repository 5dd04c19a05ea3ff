# Model select cut a phase once the codes arrived late

With the routed code latency in the model deck, the model bench at ff counted one runt in the DVFS sequence: a 40.2 ps high phase with tile_hold low during the reload from 4.0 to 5.0 GHz, where pol changes. The model's select was an exclusive OR of ref and pol, so a pol change inside a reference high phase cut that phase at once. With 10 ps from ctl_clk to the pins, pol had always changed just after a falling reference edge, where the exclusive OR happened to do no harm. At 321 ps it changed about 40 ps into a high phase. ref_select on transistors takes a change only while the paths' inputs are low, and the line bench flips it inside both phases without a runt.

The model's select now does the same with two smooth enables, one for each path, that move only while their path's input is low and only after the other path is released. A unit test flips pol inside a high and inside a low phase and finds no phase shorter than the reference's. The model bench at ff then counted no runt.
