# Operating point of chained TSPC flops

ngspice fails to find a DC operating point for two or more TSPC flops in series, and for the divider. With the clock static, the output node of each flop floats, settles near mid-rail from leakage and drives the next flop into its high-gain region. Gmin and source stepping both fail.

The benches set `.options rshunt=1e9`, which adds 0.7 nA at most per node and lets the operating point converge, or start the transient with `uic`. The 1 G ohm shunt is below the device leakage at ss and 125 C by less than a factor of 10, so the dynamic storage test runs with `uic` and no shunt. Every deck that includes these blocks needs one of the two.
