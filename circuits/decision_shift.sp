* ------------------------------------------------------------------------------
* decision_shift.sp   decision shift register and word register
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* TSPC flop
* ------------------------------------------------------------------------------

.subckt decision_flop clk d q vdd vss

* sample stage
Npa       up         d          vdd        vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ precharge half a period
Npb       x          clk        up         vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nna       x          d          vss        vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ rvt: slow input, short hold time

* precharged stage
Npc       y          clk        vdd        vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnb       y          x          ydown      vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ y falls before a late rising d can pull x down
Nnc       ydown      clk        vss        vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ as Nnb

* output stage
Npd       z          y          vdd        vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnd       z          clk        zdown      vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nne       zdown      y          vss        vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npq       q          z          vdd        vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnq       q          z          vss        vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* wire loads
Cup           up         vss  {0.15f*cap_scale*wire_scale}
Cx            x          vss  {0.15f*cap_scale*wire_scale}
Cy            y          vss  {0.15f*cap_scale*wire_scale}
Cydown        ydown      vss  {0.15f*cap_scale*wire_scale}
Czdown        zdown      vss  {0.15f*cap_scale*wire_scale}
Cz            z          vss  {0.15f*cap_scale*wire_scale}

.ends decision_flop

* ------------------------------------------------------------------------------
* shift and word registers
* ------------------------------------------------------------------------------

.subckt decision_shift clk d ctl_clk word0 word1 word2 word3 word4 word5 word6 word7 vdd vss

* clock buffers
Nnclkin   clk_b      clk        vss        vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ light load on clk_rise
Npclkin   clk_b      clk        vdd        vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ light load on clk_rise
Nnclkout  shift_clk  clk_b      vss        vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ early shift clock for the hold margin
Npclkout  shift_clk  clk_b      vdd        vdd  pmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ early shift clock for the hold margin
Nnctlin   ctl_clk_b  ctl_clk    vss        vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ light load on ctl_clk
Npctlin   ctl_clk_b  ctl_clk    vdd        vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ light load on ctl_clk
Nnctlout  word_clk   ctl_clk_b  vss        vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ eight flops of clock load
Npctlout  word_clk   ctl_clk_b  vdd        vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ eight flops of clock load

* shift register, newest decision in bit 7
xshift7   shift_clk  d          bit7       vdd  vss  decision_flop
xshift6   shift_clk  bit7       bit6       vdd  vss  decision_flop
xshift5   shift_clk  bit6       bit5       vdd  vss  decision_flop
xshift4   shift_clk  bit5       bit4       vdd  vss  decision_flop
xshift3   shift_clk  bit4       bit3       vdd  vss  decision_flop
xshift2   shift_clk  bit3       bit2       vdd  vss  decision_flop
xshift1   shift_clk  bit2       bit1       vdd  vss  decision_flop
xshift0   shift_clk  bit1       bit0       vdd  vss  decision_flop

* word register
xword7    word_clk   bit7       word7      vdd  vss  decision_flop
xword6    word_clk   bit6       word6      vdd  vss  decision_flop
xword5    word_clk   bit5       word5      vdd  vss  decision_flop
xword4    word_clk   bit4       word4      vdd  vss  decision_flop
xword3    word_clk   bit3       word3      vdd  vss  decision_flop
xword2    word_clk   bit2       word2      vdd  vss  decision_flop
xword1    word_clk   bit1       word1      vdd  vss  decision_flop
xword0    word_clk   bit0       word0      vdd  vss  decision_flop

* wire loads
Cclk_b        clk_b      vss  {0.15f*cap_scale*wire_scale}
Cshift_clk    shift_clk  vss  {0.15f*cap_scale*wire_scale}
Cctl_clk_b    ctl_clk_b  vss  {0.15f*cap_scale*wire_scale}
Cword_clk     word_clk   vss  {0.15f*cap_scale*wire_scale}
Cbit7         bit7       vss  {0.15f*cap_scale*wire_scale}
Cbit6         bit6       vss  {0.15f*cap_scale*wire_scale}
Cbit5         bit5       vss  {0.15f*cap_scale*wire_scale}
Cbit4         bit4       vss  {0.15f*cap_scale*wire_scale}
Cbit3         bit3       vss  {0.15f*cap_scale*wire_scale}
Cbit2         bit2       vss  {0.15f*cap_scale*wire_scale}
Cbit1         bit1       vss  {0.15f*cap_scale*wire_scale}
Cbit0         bit0       vss  {0.15f*cap_scale*wire_scale}
Cword7        word7      vss  {0.15f*cap_scale*wire_scale}
Cword6        word6      vss  {0.15f*cap_scale*wire_scale}
Cword5        word5      vss  {0.15f*cap_scale*wire_scale}
Cword4        word4      vss  {0.15f*cap_scale*wire_scale}
Cword3        word3      vss  {0.15f*cap_scale*wire_scale}
Cword2        word2      vss  {0.15f*cap_scale*wire_scale}
Cword1        word1      vss  {0.15f*cap_scale*wire_scale}
Cword0        word0      vss  {0.15f*cap_scale*wire_scale}

.ends decision_shift
