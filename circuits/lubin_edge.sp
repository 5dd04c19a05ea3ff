* ------------------------------------------------------------------------------
* lubin_edge.sp   analog top of the deskew DLL
* ------------------------------------------------------------------------------
* Included by the decks, never listed as a cell, so that the leaf blocks stay
* visible to the sign-off netlist.

.subckt lubin_edge ref tile pol fall_en ctl_clk
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17
+ rise0 rise1 rise2 rise3 rise4 rise5 rise6
+ fall0 fall1 fall2 fall3 fall4 fall5 fall6
+ word_rise0 word_rise1 word_rise2 word_rise3 word_rise4 word_rise5 word_rise6 word_rise7
+ word_fall0 word_fall1 word_fall2 word_fall3 word_fall4 word_fall5 word_fall6 word_fall7
+ vdd vss

* select and lines
xselect ref pol line_in vdd vss ref_select
xcoarse line_in coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse_out vdd vss coarse_line
xfine coarse_out rise0 rise1 rise2 rise3 rise4 rise5 rise6 fall0 fall1 fall2 fall3 fall4 fall5 fall6 fine_out vdd vss fine_line
xbuffer fine_out tile vdd vss tile_buffer

* detectors
xclocks ref tile clk_rise clk_fall sense sense_b vdd vss detector_clocks
xdetect_rise clk_rise sense sense_b vdd early_rise late_rise vdd vss sense_flop
xdetect_fall clk_fall sense sense_b fall_en late_fall early_fall vdd vss sense_flop

* decision words
xshift_rise clk_rise early_rise ctl_clk word_rise0 word_rise1 word_rise2 word_rise3 word_rise4 word_rise5 word_rise6 word_rise7 vdd vss decision_shift
xshift_fall clk_rise early_fall ctl_clk word_fall0 word_fall1 word_fall2 word_fall3 word_fall4 word_fall5 word_fall6 word_fall7 vdd vss decision_shift

* controller clock
xdivider ref ctl_clk vdd vss tspc_div8
.ends lubin_edge
