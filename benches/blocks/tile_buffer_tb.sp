tile_buffer_tb delay, edge and power of tile_buffer into 40 fF at 5.0 GHz
* ------------------------------------------------------------------------------
* tile_buffer_tb.sp   delay, edges and power of the tile buffer
* ------------------------------------------------------------------------------
* The deck is set up for tt. For ss use 7nm_SS.pm, vdd 0.665, 125 C and
* cap_scale and res_scale 1.2, and for ff use 7nm_FF.pm, vdd 0.735,
* -40 C and 0.8.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/junction.inc
.include ../../circuits/tile_buffer.sp

.param vdd=0.700 cap_scale=1.0 res_scale=1.0 wire_scale=1.0
.temp 25

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
Vsupply  vdd  0    {vdd}
Vclock   src  0    pulse(0 {vdd} 50p 15p 15p 75p 200p)
Rsource  src  in   200

Xbuffer  in tile vdd 0 tile_buffer
Ctile    tile 0    {40f*cap_scale}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The buffer inverts, so the rising tile edge follows the falling input.
* Measures are taken in the fifth cycle.

.options method=trap

.control
tran 0.25p 1.1n 0 0.25p
let level_mid  = v(vdd)[0] * 0.5
let level_low  = v(vdd)[0] * 0.1
let level_high = v(vdd)[0] * 0.9
meas tran delay_fall  trig v(in)   val=$&level_mid  rise=5 targ v(tile) val=$&level_mid  fall=5
meas tran delay_rise  trig v(in)   val=$&level_mid  fall=5 targ v(tile) val=$&level_mid  rise=5
meas tran edge_rise   trig v(tile) val=$&level_low  rise=5 targ v(tile) val=$&level_high rise=5
meas tran edge_fall   trig v(tile) val=$&level_high fall=5 targ v(tile) val=$&level_low  fall=5
meas tran supply_avg  avg i(vsupply) from=850p to=1050p
let distortion = delay_rise - delay_fall
let power = -supply_avg * v(vdd)[0]
print distortion power
wrdata tile_buffer_tb.txt v(in) v(tile) i(vsupply)
.endc

.end
