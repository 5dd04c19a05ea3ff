# Detector offset from the tile edge rate

The tile pair of detector_clocks has its own first stage (3-fin and 2-fin pull-ups against 2/2 on the reference side), and that stage sees the tile edge while the reference pair sees the 15 ps reference edge. The delay of an inverter from its input at mid-rail to its output at mid-rail grows with the input edge time, because the input spends longer below the threshold before the output moves. Over 0.5 to 1.5 times the tile load the thresholds of this design move by about 2 ps at tt and 3.6 ps at ss, so the systematic offset exceeds 0.5 ps at most loads and corners.

Identical first stages alone did not help. With 2/2-fin LVT first stages the threshold still moved by more than 1.6 ps between 0.5 and 1.5 times the tile load at tt, and with 8/10-fin SLVT first stages by 2 ps at ss. Armed first stages did better. Each had a 16-fin n and 20-fin p SLVT stack in parallel, enabled by a delayed copy of the stage output, which moves the switching point towards the start of each edge. The load dependence fell to about 0.6 ps, and every threshold stayed within 1.2 ps.

The armed design was not kept. It slowed the clock path, so that the fall decision at ss often settled only near the next rising reference edge, where the decision register takes it. In the loop bench at ss the transistor loop then settled 102 cycles after the step against 79 in the model, and model_agreement missed at 22.6 %. The detectors went back to the first design. A fix needs first stages that follow the edge rate less without adding delay ahead of the sense amplifier, and it stays open. The attempts and their figures are in the run record of the detector offset.
