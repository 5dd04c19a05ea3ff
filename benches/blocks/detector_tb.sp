detector_tb: rise and fall detectors with their clocks, shift registers and divider

* ------------------------------------------------------------------------------
* detector_tb.sp   detector offset and register timing testbench
* ------------------------------------------------------------------------------
* With step set, the tile clock runs slower than ref, so the tile edges slide
* later by step every cycle and each detector flips once, at its offset. With
* step = 0, start = -5p and jump = 10p the tile edges fall 5 ps early and 5 ps
* late in turn, so every decision toggles (register timing and power). The
* fall detector is disabled at the time disable. tile_lead makes the first
* tile edge land start after ref: 15.6p at tt, 22.4p at ss, 11.3p at ff.
* Corner lines are for tt. For ss use 7nm_SS.pm, vdd 0.665, temp 125,
* cap_scale and res_scale 1.2. For ff use 7nm_FF.pm, vdd 0.735, temp -40,
* cap_scale and res_scale 0.8.
* ngspice can stop with a timestep too small at an edge of the tile sources
* after many cycles (seen at step 0.1p, start -5p, cycle 91). A small change
* of step or start moves the edge and avoids it.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/junction.inc
.include ../../circuits/detector_clocks.sp
.include ../../circuits/sense_flop.sp
.include ../../circuits/decision_shift.sp
.include ../../circuits/tspc_div8.sp

* ------------------------------------------------------------------------------
* Corner and stimulus
* ------------------------------------------------------------------------------
.param vdd        = 0.700
.param cap_scale  = 1.0
.param res_scale  = 1.0
.param wire_scale = 1.0
.temp 25

.param period     = 200p
.param duty       = 0.5
.param step       = 0.05p
.param start      = -1.5p
.param jump       = 0p
.param disable    = 1u
.param cycles     = 60
.param tile_lead  = 15.6p
.param tile_duty  = 0.5
.param driver_n   = 26
.param driver_p   = 32
.param tile_n     = 60
.param tile_p     = 72
.csparam t_stop  = {(cycles+2)*period}

* ------------------------------------------------------------------------------
* Supplies, and the reference from 200 ohm with 15 ps edges
* ------------------------------------------------------------------------------
* Each block group has its own supply for the power figures.
Vsupply   vdd      0    {vdd}
Vclocks   vdd_clk  0    {vdd}
Vdetect   vdd_det  0    {vdd}
Vdivider  vdd_div  0    {vdd}
Vground   vss      0    0
Vref      ref_src  vss  PULSE(0 {vdd} {period} 15p 15p {duty*period-15p} {period})
Rref      ref_src  ref  200

* ref_select input stand-in
Nnselect  select_b ref  vss  vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Npselect  select_b ref  vdd  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Cselect   select_b vss  {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Tile clock stand-in: the last two tile_buffer stages into 40 fF
* ------------------------------------------------------------------------------
Vtile_even tile_src  tile_odd PULSE(0 {vdd} {period+start-tile_lead} 15p 15p {tile_duty*(period+step)-15p} {2*(period+step)})
Vtile_odd  tile_odd  vss      PULSE(0 {vdd} {2*period+step+start+jump-tile_lead} 15p 15p {tile_duty*(period+step)-15p} {2*(period+step)})
Nnstage1  stage1   tile_src vss vss nmos_lvt nfin={driver_n} asej={driver_n*sd_area} adej={driver_n*sd_area} psej={driver_n*sd_perim} pdej={driver_n*sd_perim}
Npstage1  stage1   tile_src vdd vdd pmos_lvt nfin={driver_p} asej={driver_p*sd_area} adej={driver_p*sd_area} psej={driver_p*sd_perim} pdej={driver_p*sd_perim}
Nnstage2  tile     stage1   vss vss nmos_lvt nfin={tile_n} asej={tile_n*sd_area} adej={tile_n*sd_area} psej={tile_n*sd_perim} pdej={tile_n*sd_perim}
Npstage2  tile     stage1   vdd vdd pmos_lvt nfin={tile_p} asej={tile_p*sd_area} adej={tile_p*sd_area} psej={tile_p*sd_perim} pdej={tile_p*sd_perim}
Cstage1   stage1   vss  {0.15f*cap_scale*wire_scale}
Ctile     tile     vss  {40f*cap_scale}

* ------------------------------------------------------------------------------
* Detectors as connected in the analog top
* ------------------------------------------------------------------------------
Vfall_en  fall_en  vss  PWL(0 {vdd} {disable} {vdd} {disable+15p} 0)
xclocks       ref tile clk_rise clk_fall sense sense_b vdd_clk vss detector_clocks
xdetect_rise  clk_rise sense sense_b vdd     early_rise late_rise  vdd_det vss sense_flop
xdetect_fall  clk_fall sense sense_b fall_en late_fall  early_fall vdd_det vss sense_flop
xshift_rise   clk_rise early_rise ctl_clk
+             word_rise0 word_rise1 word_rise2 word_rise3 word_rise4 word_rise5 word_rise6 word_rise7
+             vdd_det vss decision_shift
xshift_fall   clk_rise early_fall ctl_clk
+             word_fall0 word_fall1 word_fall2 word_fall3 word_fall4 word_fall5 word_fall6 word_fall7
+             vdd_det vss decision_shift
xdivider      ref ctl_clk vdd_div vss tspc_div8

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The shunt lets the operating point of the TSPC flops converge.
.options method=trap rshunt=1e9
.control
tran 1p $&t_stop 0 1p
wrdata detector_tb.dat v(ref) v(tile) v(clk_rise) v(clk_fall) v(sense) v(sense_b)
+ v(early_rise) v(early_fall) v(ctl_clk) v(xshift_rise.shift_clk) v(xshift_rise.word_clk)
+ v(xshift_rise.bit7) v(xshift_fall.bit7) v(xshift_rise.bit0) v(xshift_fall.bit0)
+ v(word_rise7) v(word_fall7) v(word_rise0) v(word_fall0) i(vsupply)
+ i(vclocks) i(vdetect) i(vdivider) v(xdetect_fall.outl) v(xdetect_fall.outr)
.endc
.end
