* ------------------------------------------------------------------------------
* ref_select.sp   glitch-free true or inverted reference select
* ------------------------------------------------------------------------------

.subckt ref_select ref pol line_in vdd vss

* reference phases
Nref_b_p  ref_b    ref      vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: light load on the 200 ohm pin
Nref_b_n  ref_b    ref      vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: light load on the 200 ohm pin
Nref_t_p  ref_t    ref_b    vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives 5 fins of gates
Nref_t_n  ref_t    ref_b    vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives 5 fins of gates
Npol_b_p  pol_b    pol      vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static control
Npol_b_n  pol_b    pol      vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static control

* true path enable, en_t = NOR(pol_b, en_i) while ref_t is low
* Its NMOS clock is ref_b, which rises before ref_t falls. Only a release can
* pass early, and that ends the high phase at most one inverter early.
Nent_p1   ent_p1   pol_b      vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_p2   ent_p2   en_i     ent_p1   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_pc   en_t     ref_t    ent_p2   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_nc   en_t     ref_b    ent_n    vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_na   ent_n    pol_b      vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_nb   ent_n    en_i     vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Nent_b_p  en_t_b   en_t     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper drive
Nent_b_n  en_t_b   en_t     vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper drive
Nent_kpd  ent_kp   en_t_b   vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nent_kpc  en_t     ref_b    ent_kp   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nent_knc  en_t     ref_t    ent_kn   vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nent_knd  ent_kn   en_t_b   vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only

* inverted path enable, en_i = NOR(pol, en_t) while ref_b is low
* Its NMOS clock is ref, which leads ref_b, for the same reason as above.
Neni_p1   eni_p1   pol      vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_p2   eni_p2   en_t     eni_p1   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_pc   en_i     ref_b    eni_p2   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_nc   en_i     ref      eni_n    vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_na   eni_n    pol      vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_nb   eni_n    en_t     vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: latch input, not timed
Neni_b_p  en_i_b   en_i     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper drive
Neni_b_n  en_i_b   en_i     vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper drive
Neni_kpd  eni_kp   en_i_b   vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Neni_kpc  en_i     ref      eni_kp   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Neni_knc  en_i     ref_b    eni_kn   vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Neni_knd  eni_kn   en_i_b   vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only

* path merge, line_in = ref_t.en_t + ref_b.en_i
Nmrg_p1   mrg_p    ref_t    vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_p2   mrg_p    en_t     vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_p3   line_b   ref_b    mrg_p    vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_p4   line_b   en_i     mrg_p    vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_n1   line_b   ref_t    mrg_n1   vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_n2   mrg_n1   en_t     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_n3   line_b   ref_b    mrg_n2   vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nmrg_n4   mrg_n2   en_i     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: AOI22 for a 10 ps edge
Nout_p    line_in  line_b   vdd      vdd  pmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: first coarse unit is 15 fins
Nout_n    line_in  line_b   vss      vss  nmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: first coarse unit is 15 fins

* wire loads
Cref_b    ref_b    vss {0.15f*cap_scale*wire_scale}
Cref_t    ref_t    vss {0.15f*cap_scale*wire_scale}
Cpol_b    pol_b    vss {0.15f*cap_scale*wire_scale}
Cen_t     en_t     vss {0.15f*cap_scale*wire_scale}
Cen_t_b   en_t_b   vss {0.15f*cap_scale*wire_scale}
Cen_i     en_i     vss {0.15f*cap_scale*wire_scale}
Cen_i_b   en_i_b   vss {0.15f*cap_scale*wire_scale}
Cmrg_p    mrg_p    vss {0.15f*cap_scale*wire_scale}
Cline_b   line_b   vss {0.15f*cap_scale*wire_scale}
Cline_in  line_in  vss {0.15f*cap_scale*wire_scale}

.ends ref_select
