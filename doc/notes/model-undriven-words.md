# Controller words left undriven in the model deck

In the first model run the controller lowered the rise code on every cycle although the tile clock was 20 ps early. The word registers drove nodes named word_rise0_d to word_fall7_d, while the controller instance read word_rise0 to word_fall7. XSPICE accepts a digital node that nothing drives and gives no warning, so the controller saw a vote of zero ones. Both now use the same names, and a unit test checks that every word input of the controller is driven by a word register.
