* ------------------------------------------------------------------
* fine_stage.sp   inverter with both legs starved
* ------------------------------------------------------------------
* Both starving devices take the same bias node, which sits near vdd/2
* between the reference diodes. The varactor banks on out set how much
* charge each leg must move.

.subckt fine_stage in bias out vdd vss

* pull-up leg
* 7 fins: seven times the reference diode, sets the span of each code
Npstarve  up   bias   vdd  vdd  pmos_lvt nfin=7 asej={7*sd_area} adej={7*sd_area} psej={7*sd_perim} pdej={7*sd_perim}
* 2 fins: light load on the bank node, still far stronger than the starving device
Npcore    out  in     up   vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* pull-down leg
Nncore    out  in     dn   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnstarve  dn   bias   vss  vss  nmos_lvt nfin=7 asej={7*sd_area} adej={7*sd_area} psej={7*sd_perim} pdej={7*sd_perim}

* wire loads
Cw_up     up   vss  {0.15f*cap_scale*wire_scale}
Cw_dn     dn   vss  {0.15f*cap_scale*wire_scale}
Cw_out    out  vss  {0.15f*cap_scale*wire_scale}

.ends fine_stage
