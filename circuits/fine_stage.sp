* ------------------------------------------------------------------------------
* fine_stage.sp   starved inverter with split rise and fall legs
* ------------------------------------------------------------------------------
* pbias starves the rising output edge and nbias the falling one

.subckt fine_stage in pbias nbias out vdd vss

* pull-up leg
Npstarve  up   pbias  vdd  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ two thirds of the 3-fin bias diode
Npcore    out  in     up   vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* pull-down leg
Nncore    out  in     dn   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnstarve  dn   nbias  vss  vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ two thirds of the 3-fin bias diode
* wire loads
Cw_up     up   vss  {0.15f*cap_scale*wire_scale}
Cw_dn     dn   vss  {0.15f*cap_scale*wire_scale}
Cw_out    out  vss  {0.15f*cap_scale*wire_scale}

.ends fine_stage
