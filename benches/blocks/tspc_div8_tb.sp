tspc_div8_tb: divider start-up and TSPC storage of the word register

* ------------------------------------------------------------------------------
* tspc_div8_tb.sp   divider start-up and dynamic storage testbench
* ------------------------------------------------------------------------------
* Corner lines are for tt. For ss use 7nm_SS.pm, vdd 0.665, temp 125, cap_scale
* and res_scale 1.2. For ff use 7nm_FF.pm, vdd 0.735, temp -40, cap_scale and
* res_scale 0.8. The supply ramps from zero with ref running, and the state
* parameters preset the divider nodes, so every start-up state can be tried.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../circuits/junction.inc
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
.param duty       = 0.45
.param ramp       = 100p
.param cycles     = 70
.param stall      = 2.5n
.param state1     = 0
.param state2     = 0
.param state3     = 0
.param state4     = 0
.csparam t_stop   = {cycles*period}

* ------------------------------------------------------------------------------
* Supply ramp and reference from 200 ohm with 15 ps edges
* ------------------------------------------------------------------------------
Vsupply   vdd      0    PWL(0 0 {ramp} {vdd})
Vdivider  vdd_div  0    PWL(0 0 {ramp} {vdd})
Vground   vss      0    0
Vref      ref_src  vss  PULSE(0 {vdd} {period} 15p 15p {duty*period-15p} {period})
Rref      ref_src  ref  200

* ------------------------------------------------------------------------------
* Divider with both word registers as its load
* ------------------------------------------------------------------------------
xdivider      ref ctl_clk vdd_div vss tspc_div8
xshift_rise   ref vss ctl_clk rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise7 vdd vss decision_shift
xshift_fall   ref vss ctl_clk fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7 vdd vss decision_shift

* ------------------------------------------------------------------------------
* Word register held one full controller period in each clock phase
* ------------------------------------------------------------------------------
Vstall    stall_src vss PULSE(0 {vdd} {12.5*period} 15p 15p {stall} {2*stall})
Rstall    stall_src stall_clk 200
Vdata     data_src  vss PULSE(0 {vdd} {period/2} 15p 15p {1.5*period-15p} {3*period})
Rdata     data_src  data 200
xhold         ref data stall_clk hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 vdd vss decision_shift

* ------------------------------------------------------------------------------
* Start-up state
* ------------------------------------------------------------------------------
.ic v(xdivider.div1_z)={state1*vdd} v(xdivider.div2_z)={state2*vdd}
+   v(xdivider.div3_z)={state3*vdd} v(xdivider.retime_z)={state4*vdd}
+   v(xdivider.div1_y)={(1-state2)*vdd} v(xdivider.div2_y)={(1-state3)*vdd}
+   v(xdivider.div3_y)={(1-state1)*vdd} v(xdivider.retime_y)={state4*vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
tran 1p $&t_stop 0 1p uic
wrdata tspc_div8_tb.dat v(ref) v(ctl_clk) v(xdivider.div1_z) v(xdivider.div2_z)
+ v(xdivider.div3_z) v(stall_clk) v(hold0) v(hold3) v(hold7) i(vdivider)
+ v(xhold.word_clk) v(xhold.bit0) v(xhold.bit7)
.endc
.end
