# Line table at ss with doubled wire loads

With every wire load doubled at ss the loop bench stopped in its own line table. One fine setting's falling tile edge still moved by 6.8 ps across the measured periods, so the table refused it as not steady. The table holds each setting for seven periods from power-up and six after a fine-code change, which the line settles within at the three sign-off corners. With doubled wires the coarse step grows by 41 % and the line is slower, and that hold is too short. The line bench stopped in the same run on a 1.7 ps spread of the coarse output's fall lag at code 7, which it also refuses.

No fix was made. A hold that follows the measured line delay, or a longer hold for this run alone, is the next step, and the skew and duty margins with doubled wires stay unmeasured until then.
