# Ratioed write in the coarse retiming latch was too slow

The first retiming latch was a cross-coupled inverter pair written through a PMOS stack gated by in, which needed no inverted clock. The write fights the keeper NMOS, and with 2-fin write devices the latch took 48 ps to change at tt and 135 ps at ss, against a 90 ps low phase at 5.0 GHz. With 1-fin write devices it never changed at all. A slow write widens the window in which a control edge can leave the latch half-written as in rises.

The latch was replaced by a clocked-inverter latch (input stage and keeper each clocked by in and in_b), which writes in 14 to 25 ps across the corners with no contention.
