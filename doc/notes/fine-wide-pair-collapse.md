# Short phase lost at ss when the two fine codes are far apart

A rise code above the fall code delays the line's falling edge against its rising edge in every stage, so the line's low phase shrinks by the difference of the two delays, and a fall code above the rise code shrinks the high phase the same way. At the extreme pairs the difference is the whole span of one code. At ss the span is 102 ps, against phases of 90 and 110 ps at 5.0 GHz with a 45 % or 55 % input, so rise 127 with fall 0, and rise 0 with fall 127, leave no pulse at the tile with either input duty. The starved edges also need time to swing, so a phase must keep about 50 ps at ss to pass the 16 stages.

The swing runs (tools/fine_line_sizing.py swing --corners ss, schematic) give the table below. The input duty is that of the source ahead of the 2-fin drive inverter, and full swing means that the tile comes within a tenth of the supply of both rails.

| Rise code | Fall code | 45 % input | 55 % input |
|---|---|---|---|
| 0 | 127 | no pulse | no pulse |
| 127 | 0 | no pulse | no pulse |
| 127 | 64 | high phase reaches 0.563 V | full swing |
| 64 | 127 | full swing | no pulse |
| 96 | 32 | full swing | full swing |
| 32 | 96 | full swing | low phase reaches 0.095 V |

In every stage variant of the design probe runs the span at ss came to 1.45 to 1.68 times the span at ff, so with the 56 ps that ff needs the extreme pairs at 5.0 GHz stay out of reach, and a lower-Vt base against higher-Vt legs only moves the ratio to the low end of that range. In lock the duty offset at 5.0 GHz keeps the two codes within about 25 codes of each other at ss, where the phases keep more than 60 ps. The duty capture rows of the line bench at 3.2 GHz, where the phases are 140 to 172 ps, are the figures that decide. Not mended.
