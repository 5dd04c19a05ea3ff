* ------------------------------------------------------------------
* fine_stage.sp   starved inverter with split rise and fall legs
* ------------------------------------------------------------------
* pbias starves the rising output edge and nbias the falling one

.subckt fine_stage in pbias nbias out vdd vss

* pull-up leg
* 2 fins: two thirds of the 3-fin bias diode, so the stage current stays twice the stack copy
Npstarve  up   pbias  vdd  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
* 2 fins: drop small against the starving device, so the code sets most of the edge
Npcore    out  in     up   vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* pull-down leg
* 2 fins: matches the pull-up core, so both edges load the previous stage alike
Nncore    out  in     dn   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
* 2 fins: two thirds of the 3-fin bias diode, as on the pull-up side
Nnstarve  dn   nbias  vss  vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* wire loads
Cw_up     up   vss  {0.15f*cap_scale*wire_scale}
Cw_dn     dn   vss  {0.15f*cap_scale*wire_scale}
Cw_out    out  vss  {0.15f*cap_scale*wire_scale}

.ends fine_stage
