# Table settings placed after a gap or at power-up

The first shared table run placed the crossed setting (rise 0, fall 127) after the isolated pulse that fixes the whole number of periods. After the 1 ns gap, the first tile edges came out 21, 4.8 and 0.1 ps late against the settled delay, and the three measured edges spread 4.75 ps, so the steadiness check stopped the bench at tt. The line needs about three edges to recover from an idle gap, against two after a fine-code change on a running clock. The run with the isolated pulse now holds its one setting only.

The crossed setting then opened the run of fine settings, with rise code 0 and fall code 127. At ss, from power-up, the tile clock gave two rising edges and then none for 1.36 ns, and when the same codes came last in the run, after fall and rise 127, it stopped after one edge. The crossed codes move the falling tile edge about 94 ps after the rising one at ss, which leaves a low phase of a few ps at 5.0 GHz and 50 % input, and the pulse collapses in the line. The crossed setting is now rise 0 and fall 96, which leaves a low phase of about 38 ps at ss, and it comes last in the run.
