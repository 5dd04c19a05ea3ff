* ------------------------------------------------------------------------------
* coarse_line.sp   eighteen coarse units under thermometer control
* ------------------------------------------------------------------------------

.subckt coarse_line in
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17
+ out vdd vss

* units 0 to 16
Xunit0   in     ret1   coarse0   seg1   out    vdd vss coarse_unit
Xunit1   seg1   ret2   coarse1   seg2   ret1   vdd vss coarse_unit
Xunit2   seg2   ret3   coarse2   seg3   ret2   vdd vss coarse_unit
Xunit3   seg3   ret4   coarse3   seg4   ret3   vdd vss coarse_unit
Xunit4   seg4   ret5   coarse4   seg5   ret4   vdd vss coarse_unit
Xunit5   seg5   ret6   coarse5   seg6   ret5   vdd vss coarse_unit
Xunit6   seg6   ret7   coarse6   seg7   ret6   vdd vss coarse_unit
Xunit7   seg7   ret8   coarse7   seg8   ret7   vdd vss coarse_unit
Xunit8   seg8   ret9   coarse8   seg9   ret8   vdd vss coarse_unit
Xunit9   seg9   ret10  coarse9   seg10  ret9   vdd vss coarse_unit
Xunit10  seg10  ret11  coarse10  seg11  ret10  vdd vss coarse_unit
Xunit11  seg11  ret12  coarse11  seg12  ret11  vdd vss coarse_unit
Xunit12  seg12  ret13  coarse12  seg13  ret12  vdd vss coarse_unit
Xunit13  seg13  ret14  coarse13  seg14  ret13  vdd vss coarse_unit
Xunit14  seg14  ret15  coarse14  seg15  ret14  vdd vss coarse_unit
Xunit15  seg15  ret16  coarse15  seg16  ret15  vdd vss coarse_unit
Xunit16  seg16  ret17  coarse16  seg17  ret16  vdd vss coarse_unit

* last unit
* Its return input takes its own forward output, which sits at the safe
* level (high) whenever the unit turns back. A stale pass state left in
* its latch at power-up then still returns the clock, so the line never
* depends on that latch having been written.
Xunit17  seg17  seg18  coarse17  seg18  ret17  vdd vss coarse_unit

.ends coarse_line
