# Select polarity against the inverting tile buffer

The first open-loop table runs gave fall delays about 180 ps shorter than rise delays, and the behavioural line built from them swallowed every pulse. The internal nodes showed the cause. The coarse and fine lines do not invert and the five-stage tile buffer does, so with ref_select passing the true reference the tile clock rose on the reference falling edge. The table, the model and the preset all take pol 0 as the tile clock in phase with the reference.

ref_select now takes its inverted path at pol 0 and its true path at pol 1 (the pol and pol_b gates of the two enable latches were swapped), so pol 0 puts the tile clock in phase with the reference through the inverting buffer. The enable latches keep their clocking, so a pol change is still taken and released while each path's input is low.
