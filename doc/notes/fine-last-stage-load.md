# Short steps on the last fine stage

Every fine stage but the last drives the 18-fin and 15-fin inverter gates of the next stage, while stage 15 drives only the 2-fin input of the tile buffer. Its starved edge therefore moves less when one of its legs switches. Codes 48 to 64 at tt, one leg of each stage in turn (design probe run, schematic), gave a step of 0.472 ps on stage 15 against 0.561 to 0.569 ps on the other NMOS-leg stages, which took 16 % off the smallest step of the code.

The line output now carries a 4-fin PMOS and a 4-fin NMOS gate with drain and source on their own rail. Stage 15 then steps 0.560 ps in the same run (tools/fine_line_sizing.py stages). Loads of 16, 8 and 6 fins gave 0.724, 0.459 and 0.508 ps on earlier sizes of the stage, about 45, 15 and 17 % above its neighbours, because the next stage's inverter gates see their sources move with the starved nodes and so load less than a gate on a rail. Stage 0 stays about 9 % below its neighbours at tt and ff, because the 2-fin drive gives it a faster input edge than the starved stages give each other.
