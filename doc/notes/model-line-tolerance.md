# Model line edges scattered under default tolerances

The first behavioural line of 48 cells gave tile edges that wandered by up to 2.5 ps from cycle to cycle at fixed codes, and its mean delay was 7 ps short of the law. Each cell holds only 0.1 pC at full swing, so ngspice's default charge tolerance (chgtol of 1e-14 C) allowed a tenth of the swing as truncation error and the time step ran across the edges. The model deck now sets chgtol=1e-18 and reltol=1e-4, and the cell input sigmoid is 0.01 of the swing wide. Open-loop runs at 290 to 700 ps then agree with the law within 0.5 ps and repeat within 0.1 ps. The remaining slowdown of about 0.2 % of the delay, from both cell currents flowing while the input switches, is taken back by the cell's trim parameter.
