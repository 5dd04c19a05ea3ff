lubin_ctrl under d_cosim at 625 MHz
* ------------------------------------------------------------------------------
* ctrl_cosim_tb.sp   d_cosim load and clock check of lubin_ctrl
* ------------------------------------------------------------------------------
* Run from the repository root (ngspice -b benches/blocks/ctrl_cosim_tb.sp)
* because d_cosim opens its library relative to the working directory.

.param vdd = 0.7

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vsupply hi  0 {vdd}
vground lo  0 0
vclk    clk 0 pulse(0 {vdd} 0.8n 15p 15p 785p 1.6n)
vreset  rst 0 pwl(0 0 3n 0 3.015n {vdd})

* Rise word votes early (five ones), fall word votes late (three ones),
* the read port is left on CODE_FINE, and freeze and dvfs_point are held
* low.
aindigital
+ [ clk rst
+   hi hi hi hi hi lo lo lo
+   hi hi hi lo lo lo lo lo
+   lo
+   hi hi lo lo
+   lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+   lo
+   lo lo ]
+ [ d_ctl_clk d_rst_n d_word_rise0 d_word_rise1 d_word_rise2 d_word_rise3
+   d_word_rise4 d_word_rise5 d_word_rise6 d_word_rise7 d_word_fall0
+   d_word_fall1 d_word_fall2 d_word_fall3 d_word_fall4 d_word_fall5
+   d_word_fall6 d_word_fall7 d_reg_write d_reg_addr0 d_reg_addr1
+   d_reg_addr2 d_reg_addr3 d_reg_wdata0 d_reg_wdata1 d_reg_wdata2
+   d_reg_wdata3 d_reg_wdata4 d_reg_wdata5 d_reg_wdata6 d_reg_wdata7
+   d_reg_wdata8 d_reg_wdata9 d_reg_wdata10 d_reg_wdata11 d_reg_wdata12
+   d_reg_wdata13 d_reg_wdata14 d_reg_wdata15 d_freeze d_dvfs_point0
+   d_dvfs_point1 ]
+ to_digital

.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

actrl
+ [ d_ctl_clk d_rst_n d_word_rise0 d_word_rise1 d_word_rise2 d_word_rise3
+   d_word_rise4 d_word_rise5 d_word_rise6 d_word_rise7 d_word_fall0
+   d_word_fall1 d_word_fall2 d_word_fall3 d_word_fall4 d_word_fall5
+   d_word_fall6 d_word_fall7 d_reg_write d_reg_addr0 d_reg_addr1
+   d_reg_addr2 d_reg_addr3 d_reg_wdata0 d_reg_wdata1 d_reg_wdata2
+   d_reg_wdata3 d_reg_wdata4 d_reg_wdata5 d_reg_wdata6 d_reg_wdata7
+   d_reg_wdata8 d_reg_wdata9 d_reg_wdata10 d_reg_wdata11 d_reg_wdata12
+   d_reg_wdata13 d_reg_wdata14 d_reg_wdata15 d_freeze d_dvfs_point0
+   d_dvfs_point1 ]
+ [ d_pol d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5
+   d_coarse6 d_coarse7 d_coarse8 d_coarse9 d_coarse10 d_coarse11
+   d_coarse12 d_coarse13 d_coarse14 d_coarse15 d_coarse16 d_coarse17
+   d_rise0 d_rise1 d_rise2 d_rise3 d_rise4 d_rise5 d_rise6 d_fall0
+   d_fall1 d_fall2 d_fall3 d_fall4 d_fall5 d_fall6 d_fall_enable
+   d_tile_hold d_lock d_loss_of_lock d_out_of_range d_reg_rdata0
+   d_reg_rdata1 d_reg_rdata2 d_reg_rdata3 d_reg_rdata4 d_reg_rdata5
+   d_reg_rdata6 d_reg_rdata7 d_reg_rdata8 d_reg_rdata9 d_reg_rdata10
+   d_reg_rdata11 d_reg_rdata12 d_reg_rdata13 d_reg_rdata14 d_reg_rdata15 ]
+ lubin_ctrl_model

.model lubin_ctrl_model d_cosim simulation="build/cosim/lubin_ctrl_cosim.so" delay=10p

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aoutanalog
+ [ d_pol d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5
+   d_coarse6 d_coarse7 d_coarse8 d_coarse9 d_coarse10 d_coarse11
+   d_coarse12 d_coarse13 d_coarse14 d_coarse15 d_coarse16 d_coarse17
+   d_rise0 d_rise1 d_rise2 d_rise3 d_rise4 d_rise5 d_rise6 d_fall0
+   d_fall1 d_fall2 d_fall3 d_fall4 d_fall5 d_fall6 d_fall_enable
+   d_tile_hold d_lock d_loss_of_lock d_out_of_range d_reg_rdata0
+   d_reg_rdata1 d_reg_rdata2 d_reg_rdata3 d_reg_rdata4 d_reg_rdata5
+   d_reg_rdata6 d_reg_rdata7 d_reg_rdata8 d_reg_rdata9 d_reg_rdata10
+   d_reg_rdata11 d_reg_rdata12 d_reg_rdata13 d_reg_rdata14 d_reg_rdata15 ]
+ [ pol coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+   coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+   coarse16 coarse17 rise0 rise1 rise2 rise3 rise4 rise5 rise6 fall0
+   fall1 fall2 fall3 fall4 fall5 fall6 fall_enable tile_hold lock
+   loss_of_lock out_of_range reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3
+   reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 reg_rdata8 reg_rdata9
+   reg_rdata10 reg_rdata11 reg_rdata12 reg_rdata13 reg_rdata14 reg_rdata15 ]
+ to_analog

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

.options method=trap noinit
.tran 1p 30n

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* The search starts at the 12.0 ns edge, after two reset synchronizer
* cycles and four wait cycles, with both fine codes at 64. Every probe
* votes early, so the coarse code takes the probes 1, 16, 8 and 4 for
* three cycles each while tile_hold stays high and lock stays low.

.control
run

let unit = 0.7
let rise_code = (v(rise0) + 2*v(rise1) + 4*v(rise2) + 8*v(rise3)
+ + 16*v(rise4) + 32*v(rise5) + 64*v(rise6)) / unit
let fall_code = (v(fall0) + 2*v(fall1) + 4*v(fall2) + 8*v(fall3)
+ + 16*v(fall4) + 32*v(fall5) + 64*v(fall6)) / unit
let coarse_code = (v(coarse0) + v(coarse1) + v(coarse2) + v(coarse3)
+ + v(coarse4) + v(coarse5) + v(coarse6) + v(coarse7) + v(coarse8)
+ + v(coarse9) + v(coarse10) + v(coarse11) + v(coarse12) + v(coarse13)
+ + v(coarse14) + v(coarse15) + v(coarse16) + v(coarse17)) / unit
let read_rise = (v(reg_rdata0) + 2*v(reg_rdata1) + 4*v(reg_rdata2)
+ + 8*v(reg_rdata3) + 16*v(reg_rdata4) + 32*v(reg_rdata5)
+ + 64*v(reg_rdata6)) / unit
let read_fall = (v(reg_rdata8) + 2*v(reg_rdata9) + 4*v(reg_rdata10)
+ + 8*v(reg_rdata11) + 16*v(reg_rdata12) + 32*v(reg_rdata13)
+ + 64*v(reg_rdata14)) / unit

* Defaults stand if a measure fails, so that a failed one is caught
let coarse_reset = -1
let coarse_first = -1
let coarse_second = -1
let coarse_third = -1
let coarse_end = -1
let rise_end = -1
let fall_end = -1
let read_rise_end = -1
let read_fall_end = -1
let hold_end = -1
let lock_end = -1
let enable_end = -1

meas tran coarse_reset  find coarse_code at=11.9n
meas tran coarse_first  find coarse_code at=13n
meas tran coarse_second find coarse_code at=17.5n
meas tran coarse_third  find coarse_code at=22.5n
meas tran coarse_end    find coarse_code at=29.9n
meas tran rise_end      find rise_code at=29.9n
meas tran fall_end      find fall_code at=29.9n
meas tran read_rise_end find read_rise at=29.9n
meas tran read_fall_end find read_fall at=29.9n
meas tran hold_end      find v(tile_hold) at=29.9n
meas tran lock_end      find v(lock) at=29.9n
meas tran enable_end    find v(fall_enable) at=29.9n
let end_time = time[length(time) - 1]

let failures = 0
if end_time < 29.99e-9
  let failures = failures + 1
end
if abs(coarse_reset - 8) > 0.1
  let failures = failures + 1
end
if abs(coarse_first - 1) > 0.1
  let failures = failures + 1
end
if abs(coarse_second - 16) > 0.1
  let failures = failures + 1
end
if abs(coarse_third - 8) > 0.1
  let failures = failures + 1
end
if abs(coarse_end - 4) > 0.1
  let failures = failures + 1
end
if abs(rise_end - 64) > 0.1
  let failures = failures + 1
end
if abs(fall_end - 64) > 0.1
  let failures = failures + 1
end
if abs(read_rise_end - 64) > 0.1
  let failures = failures + 1
end
if abs(read_fall_end - 64) > 0.1
  let failures = failures + 1
end
if abs(hold_end - 0.7) > 0.01
  let failures = failures + 1
end
if abs(lock_end) > 0.01
  let failures = failures + 1
end
if abs(enable_end - 0.7) > 0.01
  let failures = failures + 1
end

print coarse_reset coarse_first coarse_second coarse_third coarse_end rise_end fall_end
if failures = 0
  echo ctrl_cosim: pass
else
  echo ctrl_cosim: fail
  print failures
  quit 1
end
.endc

.end
