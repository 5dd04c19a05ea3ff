* ------------------------------------------------------------------------------
* fine_line.sp   22 starved stages with steered rise and fall DACs
* ------------------------------------------------------------------------------

.subckt fine_line in rise0 rise1 rise2 rise3 rise4 rise5 rise6
+ fall0 fall1 fall2 fall3 fall4 fall5 fall6 out vdd vss

* ------------------------------------------------------------------------------
* Delay stages
* ------------------------------------------------------------------------------
* The line output falls through the pull-down of the last stage and the
* pull-up of the one before, so the rise code starves the pull-downs of
* even stages and the pull-ups of odd stages. The fall code takes the
* other side of every stage.

Xstage1   in       bias_prise bias_nfall  stage1   vdd vss fine_stage
Xstage2   stage1   bias_pfall bias_nrise  stage2   vdd vss fine_stage
Xstage3   stage2   bias_prise bias_nfall  stage3   vdd vss fine_stage
Xstage4   stage3   bias_pfall bias_nrise  stage4   vdd vss fine_stage
Xstage5   stage4   bias_prise bias_nfall  stage5   vdd vss fine_stage
Xstage6   stage5   bias_pfall bias_nrise  stage6   vdd vss fine_stage
Xstage7   stage6   bias_prise bias_nfall  stage7   vdd vss fine_stage
Xstage8   stage7   bias_pfall bias_nrise  stage8   vdd vss fine_stage
Xstage9   stage8   bias_prise bias_nfall  stage9   vdd vss fine_stage
Xstage10  stage9   bias_pfall bias_nrise  stage10  vdd vss fine_stage
Xstage11  stage10  bias_prise bias_nfall  stage11  vdd vss fine_stage
Xstage12  stage11  bias_pfall bias_nrise  stage12  vdd vss fine_stage
Xstage13  stage12  bias_prise bias_nfall  stage13  vdd vss fine_stage
Xstage14  stage13  bias_pfall bias_nrise  stage14  vdd vss fine_stage
Xstage15  stage14  bias_prise bias_nfall  stage15  vdd vss fine_stage
Xstage16  stage15  bias_pfall bias_nrise  stage16  vdd vss fine_stage
Xstage17  stage16  bias_prise bias_nfall  stage17  vdd vss fine_stage
Xstage18  stage17  bias_pfall bias_nrise  stage18  vdd vss fine_stage
Xstage19  stage18  bias_prise bias_nfall  stage19  vdd vss fine_stage
Xstage20  stage19  bias_pfall bias_nrise  stage20  vdd vss fine_stage
Xstage21  stage20  bias_prise bias_nfall  stage21  vdd vss fine_stage
Xstage22  stage21  bias_pfall bias_nrise  out      vdd vss fine_stage

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
* The stacked diodes each sit near vdd/2. Their current moves about 1.7x
* from ss to ff, less than a gate delay does, so the span at ss stays
* above the span at ff. The DAC runs at three times the stack current,
* and the stages at two thirds of the DAC current, so that the bias
* nodes recover from a code change within a cycle.

Nrefp         ref_bias    ref_bias    vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ about 4.9 uA at tt
Nrefn         ref_bias    ref_bias    vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ same current as the stack above
Nmupper       ref_upper   ref_bias    vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 3:1 copy of the stack current, see below
Nupper        ref_upper   ref_upper   vdd        vdd  pmos_lvt nfin=11 asej={11*sd_area} adej={11*sd_area} psej={11*sd_perim} pdej={11*sd_perim}  $ 1.3 uA per upper fin at tt, sets the span
Nmlower       ref_lower   ref_bias    vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 3:1 copy of the stack current
Nlower        ref_lower   ref_lower   vdd        vdd  pmos_lvt nfin=98 asej={98*sd_area} adej={98*sd_area} psej={98*sd_perim} pdej={98*sd_perim}  $ 98 fins, not 88, offsets its lower drain bias

* ------------------------------------------------------------------------------
* Rise code DAC
* ------------------------------------------------------------------------------
* Every leg is on while its bit is low, so a higher code gives less
* current and more delay. Bits 0 to 2 run from ref_lower and bits 3 to 6
* from ref_upper at 8 LSB per fin, to keep the fin count and the settling
* time of the leg nodes small. Each upper switch has the fins of its leg,
* so every upper leg sees the same drain bias.

Nlegrise0     leg_rise0   ref_lower   vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 LSB
Nswrise0      bias_nrise  rise0       leg_rise0  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegrise1     leg_rise1   ref_lower   vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 LSB
Nswrise1      bias_nrise  rise1       leg_rise1  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegrise2     leg_rise2   ref_lower   vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 LSB
Nswrise2      bias_nrise  rise2       leg_rise2  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegrise3     leg_rise3   ref_upper   vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 8 LSB
Nswrise3      bias_nrise  rise3       leg_rise3  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nlegrise4     leg_rise4   ref_upper   vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 16 LSB
Nswrise4      bias_nrise  rise4       leg_rise4  vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nlegrise5     leg_rise5   ref_upper   vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 32 LSB
Nswrise5      bias_nrise  rise5       leg_rise5  vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nlegrise6     leg_rise6   ref_upper   vdd        vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}  $ 64 LSB
Nswrise6      bias_nrise  rise6       leg_rise6  vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}
Nbaserise     bias_nrise  ref_upper   vdd        vdd  pmos_lvt nfin=18 asej={18*sd_area} adej={18*sd_area} psej={18*sd_perim} pdej={18*sd_perim}  $ 144 LSB, code 127 keeps 0.53 of code 0
Ndioderise    bias_nrise  bias_nrise  vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 3 fins for three times the current at the same bias
Nmirrorrise   bias_prise  bias_nrise  vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 1:1 copy for the pull-up bias
Npdioderise   bias_prise  bias_prise  vdd        vdd  pmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ same density as the n diode

* ------------------------------------------------------------------------------
* Fall code DAC
* ------------------------------------------------------------------------------

Nlegfall0     leg_fall0   ref_lower   vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 1 LSB
Nswfall0      bias_nfall  fall0       leg_fall0  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegfall1     leg_fall1   ref_lower   vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 2 LSB
Nswfall1      bias_nfall  fall1       leg_fall1  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegfall2     leg_fall2   ref_lower   vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 4 LSB
Nswfall2      bias_nfall  fall2       leg_fall2  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a lower leg carries 4 LSB at most
Nlegfall3     leg_fall3   ref_upper   vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ 8 LSB
Nswfall3      bias_nfall  fall3       leg_fall3  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nlegfall4     leg_fall4   ref_upper   vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ 16 LSB
Nswfall4      bias_nfall  fall4       leg_fall4  vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nlegfall5     leg_fall5   ref_upper   vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ 32 LSB
Nswfall5      bias_nfall  fall5       leg_fall5  vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nlegfall6     leg_fall6   ref_upper   vdd        vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}  $ 64 LSB
Nswfall6      bias_nfall  fall6       leg_fall6  vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}
Nbasefall     bias_nfall  ref_upper   vdd        vdd  pmos_lvt nfin=18 asej={18*sd_area} adej={18*sd_area} psej={18*sd_perim} pdej={18*sd_perim}  $ 144 LSB, code 127 keeps 0.53 of code 0
Ndiodefall    bias_nfall  bias_nfall  vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 3 fins for three times the current at the same bias
Nmirrorfall   bias_pfall  bias_nfall  vss        vss  nmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ 1:1 copy for the pull-up bias
Npdiodefall   bias_pfall  bias_pfall  vdd        vdd  pmos_lvt nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}  $ same density as the n diode

* ------------------------------------------------------------------------------
* Leg steering
* ------------------------------------------------------------------------------
* A leg whose bit is high is steered into a dummy diode instead of
* being cut off. A cut-off leg drain rose to vdd and dumped its charge
* into the bias node when the leg came back on, which moved the edges
* by up to 4 ps for one cycle at every carry. The dummy diode has a
* third of the bias diode's fins, so that near mid code, where the
* steered current is about a third of the bias current, the leg drains
* sit at the bias voltage in both states. A dummy matched to the bias
* diode left them 40 mV apart, which still moved the edges by 3 to 5 ps
* at ss when five bits changed at the 79/80 carry.

* rise legs
Nsteerrise0      steer_rise  rise0_b    leg_rise0  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerrise1      steer_rise  rise1_b    leg_rise1  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerrise2      steer_rise  rise2_b    leg_rise2  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerrise3      steer_rise  rise3_b    leg_rise3  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerrise4      steer_rise  rise4_b    leg_rise4  vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nsteerrise5      steer_rise  rise5_b    leg_rise5  vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nsteerrise6      steer_rise  rise6_b    leg_rise6  vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}
Ninvprise0       rise0_b    rise0       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnrise0       rise0_b    rise0       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvprise1       rise1_b    rise1       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnrise1       rise1_b    rise1       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvprise2       rise2_b    rise2       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnrise2       rise2_b    rise2       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvprise3       rise3_b    rise3       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnrise3       rise3_b    rise3       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvprise4       rise4_b    rise4       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnrise4       rise4_b    rise4       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvprise5       rise5_b    rise5       vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ drives the steering gate of a wide leg
Ninvnrise5       rise5_b    rise5       vss        vss  nmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ drives the steering gate of a wide leg
Ninvprise6       rise6_b    rise6       vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ drives the steering gate of a wide leg
Ninvnrise6       rise6_b    rise6       vss        vss  nmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ drives the steering gate of a wide leg
Ndummyrise    steer_rise  steer_rise  vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a third of the bias diode, see below

* fall legs
Nsteerfall0      steer_fall  fall0_b    leg_fall0  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerfall1      steer_fall  fall1_b    leg_fall1  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerfall2      steer_fall  fall2_b    leg_fall2  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerfall3      steer_fall  fall3_b    leg_fall3  vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nsteerfall4      steer_fall  fall4_b    leg_fall4  vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nsteerfall5      steer_fall  fall5_b    leg_fall5  vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nsteerfall6      steer_fall  fall6_b    leg_fall6  vdd  pmos_lvt nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}
Ninvpfall0       fall0_b    fall0       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnfall0       fall0_b    fall0       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvpfall1       fall1_b    fall1       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnfall1       fall1_b    fall1       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvpfall2       fall2_b    fall2       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnfall2       fall2_b    fall2       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvpfall3       fall3_b    fall3       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnfall3       fall3_b    fall3       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvpfall4       fall4_b    fall4       vdd        vdd  pmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvnfall4       fall4_b    fall4       vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Ninvpfall5       fall5_b    fall5       vdd        vdd  pmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ drives the steering gate of a wide leg
Ninvnfall5       fall5_b    fall5       vss        vss  nmos_lvt nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}  $ drives the steering gate of a wide leg
Ninvpfall6       fall6_b    fall6       vdd        vdd  pmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ drives the steering gate of a wide leg
Ninvnfall6       fall6_b    fall6       vss        vss  nmos_lvt nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}  $ drives the steering gate of a wide leg
Ndummyfall    steer_fall  steer_fall  vss        vss  nmos_lvt nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}  $ a third of the bias diode, see below

* wire loads
Cw_steer_rise   steer_rise   vss  {0.15f*cap_scale*wire_scale}
Cw_rise0_b       rise0_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise1_b       rise1_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise2_b       rise2_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise3_b       rise3_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise4_b       rise4_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise5_b       rise5_b      vss  {0.15f*cap_scale*wire_scale}
Cw_rise6_b       rise6_b      vss  {0.15f*cap_scale*wire_scale}
Cw_steer_fall   steer_fall   vss  {0.15f*cap_scale*wire_scale}
Cw_fall0_b       fall0_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall1_b       fall1_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall2_b       fall2_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall3_b       fall3_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall4_b       fall4_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall5_b       fall5_b      vss  {0.15f*cap_scale*wire_scale}
Cw_fall6_b       fall6_b      vss  {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Stage outputs carry theirs inside fine_stage.

Cw_ref_bias     ref_bias     vss  {0.15f*cap_scale*wire_scale}
Cw_ref_upper    ref_upper    vss  {0.15f*cap_scale*wire_scale}
Cw_ref_lower    ref_lower    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise0    leg_rise0    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise1    leg_rise1    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise2    leg_rise2    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise3    leg_rise3    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise4    leg_rise4    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise5    leg_rise5    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_rise6    leg_rise6    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall0    leg_fall0    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall1    leg_fall1    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall2    leg_fall2    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall3    leg_fall3    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall4    leg_fall4    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall5    leg_fall5    vss  {0.15f*cap_scale*wire_scale}
Cw_leg_fall6    leg_fall6    vss  {0.15f*cap_scale*wire_scale}
Cw_bias_nrise   bias_nrise   vss  {0.15f*cap_scale*wire_scale}
Cw_bias_prise   bias_prise   vss  {0.15f*cap_scale*wire_scale}
Cw_bias_nfall   bias_nfall   vss  {0.15f*cap_scale*wire_scale}
Cw_bias_pfall   bias_pfall   vss  {0.15f*cap_scale*wire_scale}

.ends fine_line
