# Pulse collapse in the fine line at ss

A first chain of ten starved inverters, each followed by a plain inverter, ran every starved stage in the same polarity. The pull-up and pull-down mismatch of each stage then added up along the chain. At ss the tile edges differed by 40 ps at code 0, and at code 127 the high phase shrank stage by stage until the tile clock stopped. The plain inverters were removed, so that the line is an even chain of starved stages and each code starves pull-ups and pull-downs in turn. The mismatch now cancels between the two edges, and the stage current was raised until the stage edges settle within a 90 ps phase at ss.

The fine line records (run of 2026-12-22, circuits of commit 46f8e03) show that the collapse comes back at ss when the two codes are far apart. With a 50 % input at 5.0 GHz and the other code held at 64, the tile clock stops at rise codes 123 to 127, and fall code 127 leaves a low pulse that only reaches 0.14 V. One edge is then slowed in every stage while the other is not, so the shorter phase shrinks along the chain. The loop bench keeps the two codes within a few codes of each other and does not reach it, but a 55 % input at 3.2 GHz needs them far apart, which the duty capture rows of the line bench (not built yet) will test. It is not mended and stands under fine_line_repair on the pending list.
