# Mismatch bench decisions read too early

The first mismatch bench read both decisions 80 ps after the falling reference edge. With the armed first stages the clock path is slower, and the fall decision settles 60 to 80 ps after that edge at tt and later at ss. At tt 51 reads found the flop output still between the rails, and at ss the bisection of 29 of the 40 copies ran into an end of the bracket, as it does when each read returns the decision of the cycle before.

Both decisions are now read at the next rising reference edge, where the shift register takes them. A read that still finds the output between the rails there is counted as a test inside the metastable window, and the bracket of that copy closes on the tested skew. The bench prints the count of such tests for each detector (77 of 240 fall tests at ss, none at tt and ff).
