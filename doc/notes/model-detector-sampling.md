# Model detectors decided a step off at ss

With the code latency and the new vote in the model deck, the model bench's fallback run at ss locked at 5.0 GHz and then settled into a toggle around -3.4 ps of skew, where the detector threshold of the corner is -2.17 ps. Single cycles reached -4.2 ps, so fewer than the 64 settled cycles that fallback_lock needs were left before the run ended, and the bench gave no figure. The same code (rise 57, skew -2.13 ps) read early at 474 ns and late at 481 ns, and code 56 (-2.98 ps) read late throughout.

The model's detectors bridged ref and the tile to XSPICE events and sampled one with the other. An adc_bridge fires at the first time point past the crossing, so either edge could be up to one time step (1 ps in the model bench) late, which is more than half a fine step at ss. A rerun of the same deck with a 0.25 ps step toggled around -2.1 ps as it should.

Each detector is now a Verilog-A sampler that tracks the tile and holds it from the instant at which ref crosses a level on its 15 ps ramp, with the level set the detector's threshold away from mid-supply. A flop takes the held decision 20 ps later. The sampler's hold must still be resolved in time. With a 2 ps and a 1 ps largest step it held the wrong level for an edge 0.3 ps off, and with 0.5 ps it resolves 0.1 ps with the model bench's loose tolerances, so the model bench now runs at 0.5 ps, as the loop bench's model already did.
