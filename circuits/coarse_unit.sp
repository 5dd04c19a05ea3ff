* ------------------------------------------------------------------------------
* coarse_unit.sp   NAND-NAND coarse delay unit with retimed control
* ------------------------------------------------------------------------------

.subckt coarse_unit in ret_in ctl out ret_out vdd vss

* latch clock
Nclk_p    in_b     in       vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: drives two 1-fin clock gates
Nclk_n    in_b     in       vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: drives two 1-fin clock gates

* control latch, transparent while in is low
* The PMOS clock device takes in itself and closes as in rises. The NMOS
* side closes one inverter later through in_b, which leaves a hold window
* of a few ps after in rises.
Nlat_pd   lat_p    ctl      vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: writes turn in 25 ps at ss
Nlat_pc   turn     in       lat_p    vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above
Nlat_nc   turn     in_b     lat_n    vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above
Nlat_nd   lat_n    ctl      vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above
Npass_p   pass     turn     vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives the 5-fin forward gate
Npass_n   pass     turn     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives the 5-fin forward gate
Nkeep_pd  keep_p   pass     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nkeep_pc  turn     in_b     keep_p   vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nkeep_nc  turn     in       keep_n   vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only
Nkeep_nd  keep_n   pass     vss      vss  nmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: keeper only

* forward NAND
Nfwd_pa   out      in       vdd      vdd  pmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: 12.9 ps step at ff into 1 fF (nand2_delay.csv, ff 4 fins 1 fF: 4.5/5.8 ps)
Nfwd_pb   out      pass     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static hold while turned back
Nfwd_na   out      in       fwd_s    vss  nmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: 12.9 ps step at ff into 1 fF (nand2_delay.csv, ff 4 fins 1 fF: 4.5/5.8 ps)
Nfwd_nb   fwd_s    pass     vss      vss  nmos_lvt  nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 fins: series with the in device

* turn NAND
Nturn_pa  turn_b   in       vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives one return gate
Nturn_pb  turn_b   turn     vdd      vdd  pmos_lvt  nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 fin: static hold while passing
Nturn_na  turn_b   in       turn_s   vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: drives one return gate
Nturn_nb  turn_s   turn     vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: series with the in device

* return NAND
Nret_pa   ret_out  ret_in   vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: half of the step, light load
Nret_pb   ret_out  turn_b   vdd      vdd  pmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above
Nret_na   ret_out  ret_in   ret_s    vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above
Nret_nb   ret_s    turn_b   vss      vss  nmos_lvt  nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 fins: as above

* wire loads
Cout      out      vss {1f*cap_scale*wire_scale}
Cret_out  ret_out  vss {0.15f*cap_scale*wire_scale}
Cturn_b   turn_b   vss {0.15f*cap_scale*wire_scale}
Cturn     turn     vss {0.15f*cap_scale*wire_scale}
Cpass     pass     vss {0.15f*cap_scale*wire_scale}
Cin_b     in_b     vss {0.15f*cap_scale*wire_scale}

.ends coarse_unit
