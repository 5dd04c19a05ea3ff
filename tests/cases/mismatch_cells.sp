* detector_clocks
.subckt detector_clocks ref tile clk_rise clk_fall sense sense_b vdd vss
Nnin ref_b ref vss vss nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Npin ref_b ref vdd vdd pmos_slvt nfin=3
+ asej={3*sd_area} adej={3*sd_area}
Cref_b ref_b vss {0.15f*cap_scale*wire_scale}
.ends detector_clocks

* sense_flop
.subckt sense_flop clk d db en q qb vdd vss
Ntail tail clk vss vss nmos_lvt nfin=8   $ short aperture
.ends sense_flop

* decision_shift
.subckt decision_shift clk d ctl_clk word0 vdd vss
Nnclkin clk_b clk vss vss nmos_lvt nfin=2
Npclkin clk_b clk vdd vdd pmos_lvt nfin=2
xflop clk_b d word0 vdd vss decision_flop
.ends decision_shift
