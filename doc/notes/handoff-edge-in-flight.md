# Hand-off moves the edge already in the fine line

The line bench hands the coarse code over at coarse 2, 8 and 15 in both directions at 5.0 GHz, with the fine pins changed in the line input's phase just before the first edge through the new coarse path reaches the fine line, as the architecture (section 3) asks of the retimed codes. In the line bench run at tt (schematic) the largest edge error was 44 fine steps (a down hand-off at coarse 3 to 2, fine codes 0 to 51), about 13.5 ps on the tile rising edge launched just before the first edge through the new path, and the run at ss gave 53 steps. That edge went through the old coarse path but was still in the fine line when its codes moved by one coarse step's worth, so it took most of the new fine delay.

The fine line takes 250 to 400 ps to pass an edge while the edges follow each other 90 to 110 ps apart at 5.0 GHz, and all 22 stages share one pair of DAC bias nodes. No instant for a code change leaves every edge in flight on one setting, so retiming the pins at the line input cannot meet the rule. Meeting it needs codes that follow the edge through the line, for example a bias or code latched per stage group by the stage's own input phase. The fine line is not changed here, and the miss stands on the pending list under handoff_error.
