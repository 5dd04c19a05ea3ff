# Controller clock late from the divider ripple

In the first tspc_div8 each stage was clocked by the previous stage output, so ctl_clk rose after three clock-to-output delays. At tt this was 87 ps after the ref falling edge, only 14 ps before the next ref rising edge at 5.0 GHz, and it would move past that edge at ss. The word register would then sample the shift register while it shifts.

A fourth TSPC flop clocked by the inverted ref now retimes the third stage output, so ctl_clk rises one flop delay (22 ps at tt) after a ref falling edge at every corner. The ripple has a full ref period to settle before it is sampled.
