# First runs of the jitter bench

The first runs of the jitter bench, outside sign-off at tt and ss with the loop bench's preset codes and under `signoff sim` at tt and ff, stopped or gave wrong figures for the causes below, in the order in which they were found. Each fix is in the bench or in lubin/noise.py.

| Run | What happened | Cause | Fix |
|---|---|---|---|
| tt | The edge trace went on past ref and stopped with no input edge | detector_clocks puts ref on the channel of a pass gate, so ref has a channel-connected stage | The trace stops at the node that it is told is the origin (ref) |
| tt | Every stage failed the check that its generators add up to its total, by a factor of 1.41 | The integrated plot holds each device's own sum beside its generators, and the sum was read as a generator named by the device's number | A generator counts only when the plot also holds the sum of its device, which tells the two apart |
| tt | The bench stopped because the band ended at 10 THz, under 100 times the fastest stage pole (119 GHz) | The pole was an effect of the floating rail of the last row; with the supply held, the fastest pole is 18 GHz at tt and 27 GHz at ff | The band top was raised to 100 THz for those runs and returned to 10 THz once the supply was held |
| tt | The first impulse-sensitivity run saved every node over 53 cycles (352 MB) and took 3 minutes, and the kicked run 3 more | One kick every other cycle, and a full save | A six-cycle run without kicks gives the bias points and the reference edge, and the kicked run kicks every cycle and saves two nodes |
| ss | The impulse-sensitivity window was not found | The fine stage output takes more than 40 ps to reach 98 % of the swing at ss | The window is searched within a quarter period either side of the edge |
| ff | A coarse NAND stage gave a node impedance of 1e-10 ohm and the 3 dB check stopped the bench | The stage copies carried no supply source, so the operating point left the rail floating (-1.7e18 V at ff); the tt and ss figures of the runs before were wrong as well | Each copy holds vdd at its transient level, and the test of the copy text asks for that source |
