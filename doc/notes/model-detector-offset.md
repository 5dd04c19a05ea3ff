# Model detectors sampled 1 ps late

An early closed-loop model run locked with a mean rising skew of +1.0 ps. The XSPICE detector clocks pass through a 1 ps buffer (rise) or inverter (fall), because no XSPICE gate takes a zero delay, while the tile clock went straight from its bridge to the flop data pins. The lock point therefore sat where the tile edge arrives one gate delay after the reference. A matching 1 ps buffer now sits in the tile path to both detectors, and the 320-cycle run at tt locks at -0.3 ps.
