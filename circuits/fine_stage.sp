* ------------------------------------------------------------------------------
* fine_stage.sp   digitally starved inverter with graded code legs
* ------------------------------------------------------------------------------

.subckt fine_stage in out p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* inverter
Npcore    out   in    up    vdd  pmos_lvt   nfin=18 asej={18*sd_area} adej={18*sd_area} psej={18*sd_perim} pdej={18*sd_perim}  $ gate load of the stage before sets the span, 60 ps at ff
Nncore    out   in    dn    vss  nmos_lvt   nfin=15 asej={15*sd_area} adej={15*sd_area} psej={15*sd_perim} pdej={15*sd_perim}  $ 3 fins under the PMOS to even the PMOS and NMOS leg steps

* pull-up base and legs
* A leg is on while its gate is low. The legs switch off in the order 0 to
* 7 as the code rises, and each step grows as the side current falls, so
* the legs are graded from two fins down to a stack of two fins to keep the
* steps within 1.4 of each other. A stacked leg has an always-on tail on
* the rail side, which holds the tail node at the rail while the leg is
* off (see the note on stacked legs and the operating point).
Npbase    up    vss   vdd   vdd  pmos_slvt  nfin=5  asej={5*sd_area} adej={5*sd_area} psej={5*sd_perim} pdej={5*sd_perim}  $ about 11 weak legs at ff, so the legs of a side carry 1.4 times the base current
Npleg0a   up    p0    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ two fins in parallel, switched while the side is strongest
Npleg0b   up    p0    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg1a   up    p1    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ two fins in parallel, switched while the side is strongest
Npleg1b   up    p1    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg2a   up    p2    pt2   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ two fins into a 2-fin tail
Npleg2b   up    p2    pt2   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nptail2   pt2   vss   vdd   vdd  pmos_rvt   nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Npleg3    up    p3    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ one fin
Npleg4    up    p4    vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ one fin
Npleg5    up    p5    pt5   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ one fin into a 2-fin tail
Nptail5   pt5   vss   vdd   vdd  pmos_rvt   nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Npleg6    up    p6    pt6   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ weakest, a stack of two fins
Nptail6   pt6   vss   vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npleg7    up    p7    pt7   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ weakest, a stack of two fins
Nptail7   pt7   vss   vdd   vdd  pmos_rvt   nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* pull-down base and legs
Nnbase    dn    vdd   vss   vss  nmos_rvt   nfin=5  asej={5*sd_area} adej={5*sd_area} psej={5*sd_perim} pdej={5*sd_perim}  $ rvt against the slvt PMOS base keeps the PMOS and NMOS steps within 3 % over the corners
Nnleg0a   dn    n0    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ sram against the rvt PMOS legs, for the same reason
Nnleg0b   dn    n0    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg1a   dn    n1    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg1b   dn    n1    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg2a   dn    n2    nt2   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg2b   dn    n2    nt2   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nntail2   nt2   vdd   vss   vss  nmos_sram  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnleg3    dn    n3    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg4    dn    n4    vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg5    dn    n5    nt5   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nntail5   nt5   vdd   vss   vss  nmos_sram  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnleg6    dn    n6    nt6   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nntail6   nt6   vdd   vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnleg7    dn    n7    nt7   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nntail7   nt7   vdd   vss   vss  nmos_sram  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* wire loads
Cw_up   up   vss  {0.15f*cap_scale*wire_scale}
Cw_dn   dn   vss  {0.15f*cap_scale*wire_scale}
Cw_out  out  vss  {0.15f*cap_scale*wire_scale}
Cw_pt2  pt2  vss  {0.15f*cap_scale*wire_scale}
Cw_pt5  pt5  vss  {0.15f*cap_scale*wire_scale}
Cw_pt6  pt6  vss  {0.15f*cap_scale*wire_scale}
Cw_pt7  pt7  vss  {0.15f*cap_scale*wire_scale}
Cw_nt2  nt2  vss  {0.15f*cap_scale*wire_scale}
Cw_nt5  nt5  vss  {0.15f*cap_scale*wire_scale}
Cw_nt6  nt6  vss  {0.15f*cap_scale*wire_scale}
Cw_nt7  nt7  vss  {0.15f*cap_scale*wire_scale}

.ends fine_stage
