* ------------------------------------------------------------------------------
* tspc_div8.sp   TSPC divide-by-8 with retimed controller clock
* ------------------------------------------------------------------------------

.subckt tspc_div8 ref ctl_clk vdd vss

* Stage 1 and the retiming flop are clocked by the inverted ref, stages 2 and 3
* by the stage before. The retiming flop removes the ripple delay, so ctl_clk
* rises one flop delay after a falling edge of ref at every corner.

* reference inverter
Nnrefin       ref_b        ref          vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nprefin       ref_b        ref          vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* divide-by-2 stage 1
Npdiv1a       div1_up      div1_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv1b       div1_x       ref_b        div1_up      vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv1a       div1_x       div1_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv1c       div1_y       ref_b        vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv1b       div1_y       div1_x       div1_ydown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv1c       div1_ydown   ref_b        vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv1d       div1_z       div1_y       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv1d       div1_z       ref_b        div1_zdown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv1e       div1_zdown   div1_y       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* divide-by-2 stage 2
Npdiv2a       div2_up      div2_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv2b       div2_x       div1_z       div2_up      vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv2a       div2_x       div2_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv2c       div2_y       div1_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv2b       div2_y       div2_x       div2_ydown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv2c       div2_ydown   div1_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv2d       div2_z       div2_y       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv2d       div2_z       div1_z       div2_zdown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv2e       div2_zdown   div2_y       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* divide-by-2 stage 3
Npdiv3a       div3_up      div3_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv3b       div3_x       div2_z       div3_up      vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv3a       div3_x       div3_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv3c       div3_y       div2_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv3b       div3_y       div3_x       div3_ydown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv3c       div3_ydown   div2_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npdiv3d       div3_z       div3_y       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv3d       div3_z       div2_z       div3_zdown   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nndiv3e       div3_zdown   div3_y       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* retiming flop
Npretimea     retime_up    div3_z       vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npretimeb     retime_x     ref_b        retime_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnretimea     retime_x     div3_z       vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npretimec     retime_y     ref_b        vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnretimeb     retime_y     retime_x     retime_ydown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnretimec     retime_ydown ref_b        vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npretimed     retime_z     retime_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnretimed     retime_z     ref_b        retime_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnretimee     retime_zdown retime_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* output inverter
Nnout         ctl_clk      retime_z     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ two word-clock buffers and the bridge
Npout         ctl_clk      retime_z     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ two word-clock buffers and the bridge

* wire loads
Cref_b         ref_b        vss  {0.15f*cap_scale*wire_scale}
Cdiv1_up       div1_up      vss  {0.15f*cap_scale*wire_scale}
Cdiv1_x        div1_x       vss  {0.15f*cap_scale*wire_scale}
Cdiv1_y        div1_y       vss  {0.15f*cap_scale*wire_scale}
Cdiv1_ydown    div1_ydown   vss  {0.15f*cap_scale*wire_scale}
Cdiv1_zdown    div1_zdown   vss  {0.15f*cap_scale*wire_scale}
Cdiv1_z        div1_z       vss  {0.15f*cap_scale*wire_scale}
Cdiv2_up       div2_up      vss  {0.15f*cap_scale*wire_scale}
Cdiv2_x        div2_x       vss  {0.15f*cap_scale*wire_scale}
Cdiv2_y        div2_y       vss  {0.15f*cap_scale*wire_scale}
Cdiv2_ydown    div2_ydown   vss  {0.15f*cap_scale*wire_scale}
Cdiv2_zdown    div2_zdown   vss  {0.15f*cap_scale*wire_scale}
Cdiv2_z        div2_z       vss  {0.15f*cap_scale*wire_scale}
Cdiv3_up       div3_up      vss  {0.15f*cap_scale*wire_scale}
Cdiv3_x        div3_x       vss  {0.15f*cap_scale*wire_scale}
Cdiv3_y        div3_y       vss  {0.15f*cap_scale*wire_scale}
Cdiv3_ydown    div3_ydown   vss  {0.15f*cap_scale*wire_scale}
Cdiv3_zdown    div3_zdown   vss  {0.15f*cap_scale*wire_scale}
Cdiv3_z        div3_z       vss  {0.15f*cap_scale*wire_scale}
Cretime_up     retime_up    vss  {0.15f*cap_scale*wire_scale}
Cretime_x      retime_x     vss  {0.15f*cap_scale*wire_scale}
Cretime_y      retime_y     vss  {0.15f*cap_scale*wire_scale}
Cretime_ydown  retime_ydown vss  {0.15f*cap_scale*wire_scale}
Cretime_zdown  retime_zdown vss  {0.15f*cap_scale*wire_scale}
Cretime_z      retime_z     vss  {0.15f*cap_scale*wire_scale}
Cctl_clk       ctl_clk      vss  {0.15f*cap_scale*wire_scale}

.ends tspc_div8
