# Model line table with crossed codes

The first sparse table of the model bench paired the fine codes crosswise (rise 0 with fall 127, rise 32 with fall 96, and so on), to get five codes of each edge from five runs. The fitted rise curve came out with a step of 1.19 ps at code 0, 0.38 ps at code 48 and 1.0 ps at code 127, which no starved line gives. At tt the rise delay at code 0 is 450.7 ps with the fall code at 0 and 431.1 ps with the fall code at 127, because both code DACs draw on the same reference mirrors, so the fall code pulls the rise delay by about 0.15 ps per code. The crossed pairs had folded that pull into the curve.

The table now takes the five fine codes with matched rise and fall codes, plus one crossed setting, and the law carries a linear cross term for each edge (delay_rise adds cross_rise times the fall code). On that starved line at tt the fit gave -0.154 ps per code on the rise edge and 0.015 ps per code on the fall edge, and the rise curve rose smoothly from 0.41 to 1.19 ps per code with the fall code held.
