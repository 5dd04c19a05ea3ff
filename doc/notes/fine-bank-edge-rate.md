# Varactor banks on eight stages made the edges too slow

With both legs starved, eight stages carried 32 varactor fins each (16 per code) and 4-fin starving devices at about 20 uA. The varactors that are switched off still load the node with their overlap capacitance (about 0.023 fF per fin against about 0.04 fF per fin gained when on), so every edge took 80 to 100 ps to swing at tt even at code 0. At code 32 to 64 the swings no longer fit the 90 ps phase and the tile clock stopped. Doubling both the current and the fins did not help, because the ratio of switched to fixed capacitance stayed the same.

The bank was spread over sixteen stages of 8 fins per code each, the core devices went from 3 fins to 2 and the starving devices from 4 fins to 9. The fixed load per node fell by more than half, and the line now works at every code at tt, ss and ff.
