# Each varactor bank also loads the other edge

With both codes swept alone, each code spans 65 to 68 ps, but the other edge moves by 28 ps (ff), 32 ps (tt) and 37 to 39 ps (ss) over the same codes. A starved stage whose input rises does not switch until its PMOS core can no longer carry the starving current, near 0.4 V, and one whose input falls switches near 0.3 V. A rising node therefore passes through the range where its NMOS varactors are already inverted, and a falling node through the range where its PMOS varactors are, so every bank adds a good part of its capacitance to the edge of the other code.

This is not fixed. The tile duty moves by only about half of each code's span when the fall code moves against the rise code, which leaves less than the 31.25 ps plus distortion that the fall code must hold at 3.2 GHz. The fix has to move the stage thresholds the other way (a rising node detected low and a falling node high), for example by a plain inverter between starved stages or by weaker core devices, and it must keep the span at ss within reach of the span at ff.
