# One-sided varactor banks collapsed the fine line

The first varactor line had eight inverters with a starved pull-down and a strong pull-up, and each stage output carried the NMOS varactor bank of one code (32 fins). Every node then fell slowly and rose quickly. A node's low pulse is shortened by the difference between its falling and rising delays, and at both codes near 127 that difference (about 50 ps at tt) left too little of the 90 ps high phase for the next slow edge to cross threshold. The pulses shrank from stage to stage and the tile clock stopped at codes 96 and 127 at tt.

Both legs of every stage are now starved, and each stage output carries an NMOS bank for its falling edge and a PMOS bank for its rising edge, one for each code. At equal codes the two edges of a node are equally slow, so the pulses keep their width through the line.
