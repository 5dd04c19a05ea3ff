# Pulse collapse in the fine line at ss

A first chain of ten starved inverters, each followed by a plain inverter, ran every starved stage in the same polarity. The pull-up and pull-down mismatch of each stage then added up along the chain. At ss the tile edges differed by 40 ps at code 0, and at code 127 the high phase shrank stage by stage until the tile clock stopped. The plain inverters were removed, so that the line is an even chain of starved stages and each code starves pull-ups and pull-downs in turn. The mismatch now cancels between the two edges, and the stage current was raised until the stage edges settle within a 90 ps phase at ss.
