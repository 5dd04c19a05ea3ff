* ------------------------------------------------------------------------------
* tile_buffer.sp   tapered five-stage clock buffer for the tile
* ------------------------------------------------------------------------------
* The buffer inverts, so the rising tile edge follows the falling edge
* of in. Each stage is about 2.3x the one before, and the pull-ups are
* 1.2x the pull-downs to balance the two edges.

.subckt tile_buffer in out vdd vss

Np1  buf1  in    vdd  vdd  pmos_lvt nfin=2  asej={2*sd_area}  adej={2*sd_area}  psej={2*sd_perim}  pdej={2*sd_perim}  $ light load on the last fine stage (inv_delay.csv, tt 2 fins 0.5 fF: 5.7/5.3 ps)
Nn1  buf1  in    vss  vss  nmos_lvt nfin=2  asej={2*sd_area}  adej={2*sd_area}  psej={2*sd_perim}  pdej={2*sd_perim}  $ matches the fine stage core
Np2  buf2  buf1  vdd  vdd  pmos_lvt nfin=6  asej={6*sd_area}  adej={6*sd_area}  psej={6*sd_perim}  pdej={6*sd_perim}  $ taper 2.5
Nn2  buf2  buf1  vss  vss  nmos_lvt nfin=5  asej={5*sd_area}  adej={5*sd_area}  psej={5*sd_perim}  pdej={5*sd_perim}  $ taper 2.5
Np3  buf3  buf2  vdd  vdd  pmos_lvt nfin=14 asej={14*sd_area} adej={14*sd_area} psej={14*sd_perim} pdej={14*sd_perim}  $ taper 2.4
Nn3  buf3  buf2  vss  vss  nmos_lvt nfin=12 asej={12*sd_area} adej={12*sd_area} psej={12*sd_perim} pdej={12*sd_perim}  $ taper 2.4
Np4  buf4  buf3  vdd  vdd  pmos_lvt nfin=32 asej={32*sd_area} adej={32*sd_area} psej={32*sd_perim} pdej={32*sd_perim}  $ taper 2.2
Nn4  buf4  buf3  vss  vss  nmos_lvt nfin=26 asej={26*sd_area} adej={26*sd_area} psej={26*sd_perim} pdej={26*sd_perim}  $ taper 2.2
Np5  out   buf4  vdd  vdd  pmos_lvt nfin=72 asej={72*sd_area} adej={72*sd_area} psej={72*sd_perim} pdej={72*sd_perim}  $ tile edge near 15 ps into 40 fF at tt
Nn5  out   buf4  vss  vss  nmos_lvt nfin=60 asej={60*sd_area} adej={60*sd_area} psej={60*sd_perim} pdej={60*sd_perim}  $ tile edge near 15 ps into 40 fF at tt

* wire loads
Cw_buf1  buf1  vss  {0.15f*cap_scale*wire_scale}
Cw_buf2  buf2  vss  {0.15f*cap_scale*wire_scale}
Cw_buf3  buf3  vss  {0.15f*cap_scale*wire_scale}
Cw_buf4  buf4  vss  {0.15f*cap_scale*wire_scale}
Cw_out   out   vss  {0.15f*cap_scale*wire_scale}

.ends tile_buffer
