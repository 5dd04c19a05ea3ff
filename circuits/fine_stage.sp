* ------------------------------------------------------------------------------
* fine_stage.sp   digitally starved inverter with unit legs
* ------------------------------------------------------------------------------

.subckt fine_stage in out p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* inverter
Npcore   out  in   up   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nncore   out  in   dn   vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* pull-up base and legs
Npbase   up   vss  vdd  vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Npleg0   up   p0   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg1   up   p1   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg2   up   p2   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg3   up   p3   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg4   up   p4   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg5   up   p5   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg6   up   p6   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg7   up   p7   vdd  vdd  pmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* pull-down base and legs
Nnbase   dn   vdd  vss  vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnleg0   dn   n0   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg1   dn   n1   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg2   dn   n2   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg3   dn   n3   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg4   dn   n4   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg5   dn   n5   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg6   dn   n6   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg7   dn   n7   vss  vss  nmos_sram nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* wire loads
Cw_up    up   vss  {0.15f*cap_scale*wire_scale}
Cw_dn    dn   vss  {0.15f*cap_scale*wire_scale}
Cw_out   out  vss  {0.15f*cap_scale*wire_scale}

.ends fine_stage
