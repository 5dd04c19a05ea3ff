# Short high phase after a coarse step down at ss

At ss the line bench counts three runts in its coarse-step runs. Each follows a one-unit step down at unit 8 that arrives 0.6 to 0.8 of a period after the rising reference edge, and each is a high tile phase of 44.6 to 44.9 ps against the 45 ps limit (half of the 90 ps low phase of a 45 % input at 5.0 GHz). The same three appear with a 1.9 ps and a 3.9 ps time step, so they are not an artefact of the integration. tt and ff show none.

The unit's control latch is transparent while its input is low, so a step down should only move the turn-back point between edges. A phase that is 0.1 to 0.4 ps short suggests that the return path of the released unit still carries part of an edge when the new turn-back point takes over, but this has not been shown. The cause and a fix are open, and glitch_free stands on the pending list.
