* ------------------------------------------------------------------
* fine_line.sp   sixteen starved stages with varactor banks
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Code latch
* ------------------------------------------------------------------
* Transparent while clock is high. A set bit drives its low line low and
* its high line high, which turns on its varactors in both banks. fins
* sizes the line drivers to their varactors, so that every line switches
* in about the same time and a carry passes no code far from either end.

.subckt fine_latch d clock clock_b low high vdd vss fins=1

* input stage
Npin       pin      d        vdd      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npen       store_b  clock_b  pin      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnen       store_b  clock    nin      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnin       nin      d        vss      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* storage
Npstore    store    store_b  vdd      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnstore    store    store_b  vss      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npkeep     pkeep    store    vdd      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npkeepen   store_b  clock    pkeep    vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnkeepen   store_b  clock_b  nkeep    vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnkeep     nkeep    store    vss      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* line drivers
Nplow      low      store    vdd      vdd  pmos_lvt nfin={fins} asej={{fins}*sd_area} adej={{fins}*sd_area} psej={{fins}*sd_perim} pdej={{fins}*sd_perim}
Nnlow      low      store    vss      vss  nmos_lvt nfin={fins} asej={{fins}*sd_area} adej={{fins}*sd_area} psej={{fins}*sd_perim} pdej={{fins}*sd_perim}
Nphigh     high     store_b  vdd      vdd  pmos_lvt nfin={fins} asej={{fins}*sd_area} adej={{fins}*sd_area} psej={{fins}*sd_perim} pdej={{fins}*sd_perim}
Nnhigh     high     store_b  vss      vss  nmos_lvt nfin={fins} asej={{fins}*sd_area} adej={{fins}*sd_area} psej={{fins}*sd_perim} pdej={{fins}*sd_perim}

* wire loads
Cw_pin         pin         vss  {0.15f*cap_scale*wire_scale}
Cw_nin         nin         vss  {0.15f*cap_scale*wire_scale}
Cw_store_b     store_b     vss  {0.15f*cap_scale*wire_scale}
Cw_store       store       vss  {0.15f*cap_scale*wire_scale}
Cw_pkeep       pkeep       vss  {0.15f*cap_scale*wire_scale}
Cw_nkeep       nkeep       vss  {0.15f*cap_scale*wire_scale}
Cw_low         low         vss  {0.15f*cap_scale*wire_scale}
Cw_high        high        vss  {0.15f*cap_scale*wire_scale}

.ends fine_latch

.subckt fine_line in rise0 rise1 rise2 rise3 rise4 rise5 rise6
+ fall0 fall1 fall2 fall3 fall4 fall5 fall6 out vdd vss

* ------------------------------------------------------------------
* Delay stages
* ------------------------------------------------------------------
* The line output falls with the even stages, so the rise code loads the
* falling edges of even stages and the rising edges of odd stages. The
* fall code takes the other edge of every stage.

Xstage1   in       bias  stage1   vdd vss fine_stage
Xstage2   stage1   bias  stage2   vdd vss fine_stage
Xstage3   stage2   bias  stage3   vdd vss fine_stage
Xstage4   stage3   bias  stage4   vdd vss fine_stage
Xstage5   stage4   bias  stage5   vdd vss fine_stage
Xstage6   stage5   bias  stage6   vdd vss fine_stage
Xstage7   stage6   bias  stage7   vdd vss fine_stage
Xstage8   stage7   bias  stage8   vdd vss fine_stage
Xstage9   stage8   bias  stage9   vdd vss fine_stage
Xstage10  stage9   bias  stage10  vdd vss fine_stage
Xstage11  stage10  bias  stage11  vdd vss fine_stage
Xstage12  stage11  bias  stage12  vdd vss fine_stage
Xstage13  stage12  bias  stage13  vdd vss fine_stage
Xstage14  stage13  bias  stage14  vdd vss fine_stage
Xstage15  stage14  bias  stage15  vdd vss fine_stage
Xstage16  stage15  bias  out      vdd vss fine_stage

* ------------------------------------------------------------------
* Starving current
* ------------------------------------------------------------------
* Two diodes in series meet near vdd/2, and that one node biases both
* legs of every stage. The current follows the varactor charge over the
* corners, so each code's span stays within 10 % of its tt value.

Nrefp      bias     bias     vdd      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ about 5 uA at tt
Nrefn      bias     bias     vss      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ same current as the diode above
* 10 fF holds bias against the stage legs that couple into it, so that
* one code's edges do not move the other code's current.
Cbias     bias     vss  {10f*cap_scale}

* ------------------------------------------------------------------
* Code latches
* ------------------------------------------------------------------
* The rise code is taken while in is low and the fall code while in is
* high. Each code then changes just after an edge that it moves has
* entered the line and settles for a whole phase before the next one, so
* that edge meets the new code at every bank.

Nclockp1   clock_b  in       vdd      vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nclockn1   clock_b  in       vss      vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nclockp2   clock    clock_b  vdd      vdd  pmos_lvt nfin=3 asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ drives 14 latch enables
Nclockn2   clock    clock_b  vss      vss  nmos_lvt nfin=3 asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ drives 14 latch enables

Xrise0        rise0   clock_b  clock    rise_low0   rise_high0   vdd vss fine_latch fins=1
Xrise1        rise1   clock_b  clock    rise_low1   rise_high1   vdd vss fine_latch fins=1
Xrise2        rise2   clock_b  clock    rise_low2   rise_high2   vdd vss fine_latch fins=1
Xrise3        rise3   clock_b  clock    rise_low3   rise_high3   vdd vss fine_latch fins=1
Xrise4        rise4   clock_b  clock    rise_low4   rise_high4   vdd vss fine_latch fins=1
Xrise5        rise5   clock_b  clock    rise_low5   rise_high5   vdd vss fine_latch fins=2
Xrise6        rise6   clock_b  clock    rise_low6   rise_high6   vdd vss fine_latch fins=4
Xfall0        fall0   clock    clock_b  fall_low0   fall_high0   vdd vss fine_latch fins=1
Xfall1        fall1   clock    clock_b  fall_low1   fall_high1   vdd vss fine_latch fins=1
Xfall2        fall2   clock    clock_b  fall_low2   fall_high2   vdd vss fine_latch fins=1
Xfall3        fall3   clock    clock_b  fall_low3   fall_high3   vdd vss fine_latch fins=1
Xfall4        fall4   clock    clock_b  fall_low4   fall_high4   vdd vss fine_latch fins=1
Xfall5        fall5   clock    clock_b  fall_low5   fall_high5   vdd vss fine_latch fins=2
Xfall6        fall6   clock    clock_b  fall_low6   fall_high6   vdd vss fine_latch fins=4

* ------------------------------------------------------------------
* Rise code banks
* ------------------------------------------------------------------
* An NMOS varactor adds capacitance to a falling edge while its line is
* low, and a PMOS varactor to a rising edge while its line is high.
* Below threshold either one adds little, so each bank loads mainly its
* own edge. Weights go by fins, so the delay is linear in the code. No
* device holds more than 4 fins, which keeps threshold mismatch at the
* 63/64 carry to a fraction of a step. Bits 0 to 3 alternate between
* early and late stages and between NMOS and PMOS varactors, so that the
* carry into bit 3 sees the same gain as the bits below it.

* bit 6
Nrise6_1   rise_high6  stage1  rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_2   rise_low6   stage2  rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_3   rise_high6  stage3  rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_4   rise_low6   stage4  rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_5   rise_high6  stage5  rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_6   rise_low6   stage6  rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_7   rise_high6  stage7  rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_8   rise_low6   stage8  rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_9   rise_high6  stage9  rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_10  rise_low6   stage10 rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_11  rise_high6  stage11 rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_12  rise_low6   stage12 rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_13  rise_high6  stage13 rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_14  rise_low6   stage14 rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_15  rise_high6  stage15 rise_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nrise6_16  rise_low6   out     rise_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}

* bit 5
Nrise5_1   rise_high5  stage1  rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_2   rise_low5   stage2  rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_3   rise_high5  stage3  rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_4   rise_low5   stage4  rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_5   rise_high5  stage5  rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_6   rise_low5   stage6  rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_7   rise_high5  stage7  rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_8   rise_low5   stage8  rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_9   rise_high5  stage9  rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_10  rise_low5   stage10 rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_11  rise_high5  stage11 rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_12  rise_low5   stage12 rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_13  rise_high5  stage13 rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_14  rise_low5   stage14 rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_15  rise_high5  stage15 rise_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nrise5_16  rise_low5   out     rise_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* bit 4
Nrise4_1   rise_high4  stage1  rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_2   rise_low4   stage2  rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_3   rise_high4  stage3  rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_4   rise_low4   stage4  rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_5   rise_high4  stage5  rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_6   rise_low4   stage6  rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_7   rise_high4  stage7  rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_8   rise_low4   stage8  rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_9   rise_high4  stage9  rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_10  rise_low4   stage10 rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_11  rise_high4  stage11 rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_12  rise_low4   stage12 rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_13  rise_high4  stage13 rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_14  rise_low4   stage14 rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_15  rise_high4  stage15 rise_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise4_16  rise_low4   out     rise_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 3
Nrise3_1   rise_high3  stage1  rise_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_4   rise_low3   stage4  rise_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_5   rise_high3  stage5  rise_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_8   rise_low3   stage8  rise_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_9   rise_high3  stage9  rise_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_12  rise_low3   stage12 rise_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_13  rise_high3  stage13 rise_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise3_16  rise_low3   out     rise_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 2
Nrise2_2   rise_low2   stage2  rise_low2   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise2_7   rise_high2  stage7  rise_high2  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise2_10  rise_low2   stage10 rise_low2   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise2_15  rise_high2  stage15 rise_high2  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 1
Nrise1_6   rise_low1   stage6  rise_low1   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nrise1_11  rise_high1  stage11 rise_high1  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 0
Nrise0_14  rise_low0   stage14 rise_low0   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* ------------------------------------------------------------------
* Fall code banks
* ------------------------------------------------------------------

* bit 6
Nfall6_1   fall_low6   stage1  fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_2   fall_high6  stage2  fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_3   fall_low6   stage3  fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_4   fall_high6  stage4  fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_5   fall_low6   stage5  fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_6   fall_high6  stage6  fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_7   fall_low6   stage7  fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_8   fall_high6  stage8  fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_9   fall_low6   stage9  fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_10  fall_high6  stage10 fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_11  fall_low6   stage11 fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_12  fall_high6  stage12 fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_13  fall_low6   stage13 fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_14  fall_high6  stage14 fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_15  fall_low6   stage15 fall_low6   vss  nmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nfall6_16  fall_high6  out     fall_high6  vdd  pmos_lvt nfin=4 asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}

* bit 5
Nfall5_1   fall_low5   stage1  fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_2   fall_high5  stage2  fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_3   fall_low5   stage3  fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_4   fall_high5  stage4  fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_5   fall_low5   stage5  fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_6   fall_high5  stage6  fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_7   fall_low5   stage7  fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_8   fall_high5  stage8  fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_9   fall_low5   stage9  fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_10  fall_high5  stage10 fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_11  fall_low5   stage11 fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_12  fall_high5  stage12 fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_13  fall_low5   stage13 fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_14  fall_high5  stage14 fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_15  fall_low5   stage15 fall_low5   vss  nmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nfall5_16  fall_high5  out     fall_high5  vdd  pmos_lvt nfin=2 asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* bit 4
Nfall4_1   fall_low4   stage1  fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_2   fall_high4  stage2  fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_3   fall_low4   stage3  fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_4   fall_high4  stage4  fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_5   fall_low4   stage5  fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_6   fall_high4  stage6  fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_7   fall_low4   stage7  fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_8   fall_high4  stage8  fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_9   fall_low4   stage9  fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_10  fall_high4  stage10 fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_11  fall_low4   stage11 fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_12  fall_high4  stage12 fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_13  fall_low4   stage13 fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_14  fall_high4  stage14 fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_15  fall_low4   stage15 fall_low4   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall4_16  fall_high4  out     fall_high4  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 3
Nfall3_2   fall_high3  stage2  fall_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_3   fall_low3   stage3  fall_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_6   fall_high3  stage6  fall_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_7   fall_low3   stage7  fall_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_10  fall_high3  stage10 fall_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_11  fall_low3   stage11 fall_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_14  fall_high3  stage14 fall_high3  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall3_15  fall_low3   stage15 fall_low3   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 2
Nfall2_1   fall_low2   stage1  fall_low2   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall2_8   fall_high2  stage8  fall_high2  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall2_9   fall_low2   stage9  fall_low2   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall2_16  fall_high2  out     fall_high2  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 1
Nfall1_5   fall_low1   stage5  fall_low1   vss  nmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nfall1_12  fall_high1  stage12 fall_high1  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* bit 0
Nfall0_4   fall_high0  stage4  fall_high0  vdd  pmos_lvt nfin=1 asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
* Stage nodes carry theirs inside fine_stage.

Cw_bias        bias        vss  {0.15f*cap_scale*wire_scale}
Cw_clock_b     clock_b     vss  {0.15f*cap_scale*wire_scale}
Cw_clock       clock       vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low0   rise_low0   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high0  rise_high0  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low1   rise_low1   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high1  rise_high1  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low2   rise_low2   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high2  rise_high2  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low3   rise_low3   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high3  rise_high3  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low4   rise_low4   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high4  rise_high4  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low5   rise_low5   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high5  rise_high5  vss  {0.15f*cap_scale*wire_scale}
Cw_rise_low6   rise_low6   vss  {0.15f*cap_scale*wire_scale}
Cw_rise_high6  rise_high6  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low0   fall_low0   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high0  fall_high0  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low1   fall_low1   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high1  fall_high1  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low2   fall_low2   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high2  fall_high2  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low3   fall_low3   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high3  fall_high3  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low4   fall_low4   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high4  fall_high4  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low5   fall_low5   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high5  fall_high5  vss  {0.15f*cap_scale*wire_scale}
Cw_fall_low6   fall_low6   vss  {0.15f*cap_scale*wire_scale}
Cw_fall_high6  fall_high6  vss  {0.15f*cap_scale*wire_scale}

.ends fine_line
