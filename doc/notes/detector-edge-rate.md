# Detector offset from the tile edge rate

The tile pair of detector_clocks had its own first stage (3-fin and 2-fin pull-ups against 2/2 on the reference side), and that stage saw the tile edge while the reference pair saw the 15 ps reference edge. The delay of an inverter from its input at mid-rail to its output at mid-rail grows with the input edge time, because the input spends longer below the threshold before the output moves. With identical 2/2-fin LVT first stages the threshold still moved by more than 1.6 ps between 0.5 and 1.5 times the tile load at tt, and with 8/10-fin SLVT first stages by 2 ps at ss, about half of it in the light stage behind.

Each first stage now has an armed pair in parallel (16-fin n and 20-fin p stacks, SLVT) whose enable is a delayed copy of the stage output. The pull-down stack is therefore on only ahead of a rising input and the pull-up stack only ahead of a falling one, which moves the switching point towards the start of each edge and cancels most of the delay that a slower edge adds. The enable has its own 2/2-fin inverter, because taking it from the split loaded the inverter branch and skewed the clock pair by 12 ps. Over 0.5 to 1.5 times the tile load the tile-to-sense delay now moves by about 0.6 ps at ss and 0.5 ps at ff, against 2 ps before.

The reference and tile paths are identical up to the split. The aperture delay comes from a 1-fin tile split inverter, a 2/2-fin tile pair and 8/8-fin sense drivers. The thresholds over corners and loads are in the detector threshold records, and they still exceed 0.5 ps at some loads and corners.
