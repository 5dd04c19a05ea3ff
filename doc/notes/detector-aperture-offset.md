# Detector offset from the sense amplifier aperture

With equal stages in the reference and tile pairs, the StrongARM decides about 10 ps after its clock crosses mid-rail at tt. The decision is set by the input integrated over that window, not by the input at the clock edge. Both detectors therefore read early until the tile edge was 10 to 12 ps late.

The tile pair now has one more inverter in each branch than the reference pair, and its output stage is sized so that the sense crossing lags the sampling clock by the amplifier aperture. The odd branch gives sense_b, so the polarity is kept. At tt the offsets are +0.06 ps (rise) and -0.13 ps (fall).

The residual offset follows the tile edge rate, because the first stage of the tile pair sees the tile edge while the reference pair sees the fixed 15 ps reference edge. With the last two tile_buffer stages as the tile driver, the offsets are -2.4 and -1.9 ps at ss (tile edge 18 ps, 20 to 80 %) and +1.1 and +0.9 ps at ff (6 ps). In a run on an earlier sizing at ss, a faster tile driver that restored a 15 ps edge moved the offset from -2.8 to -0.9 ps.
