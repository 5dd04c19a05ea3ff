# Fall offset out of reach of the varactor fine line

The model bench's line table at tt, taken on the fine line with varactor banks, shows each code pulling the other edge's delay by 0.23 ps per code, against 0.44 ps per code on its own edge. Moving the fall code away from the rise code therefore opens the gap between the two edges by only 0.21 ps per code of difference. Over the whole span the fall edge can sit at most 26.5 ps from where it sits at equal codes, and 14.9 ps while both codes keep a coarse step from either end. A 55 % input in the polarity where the tile clock inverts the reference needs a tenth of the period plus the chain's distortion (31.25 ps at 3.2 GHz, 20 ps at 5.0 GHz).

In the model runs the searches that bracketed that polarity tracked until the fall code reached its end, then went on to the next transition in the other polarity, and locked there after about 1,400 reference cycles from reset. The 55 % duty can then be shown in one polarity only. The banks of one code must load the other edge far less (the starved line of the first loop pulled by 0.15 ps per code against 0.41 to 1.19 ps on its own edge), or the span must grow, before the duty_55 row can be met in both polarities.
