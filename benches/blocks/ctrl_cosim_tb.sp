lubin_ctrl under d_cosim at 625 MHz
* ------------------------------------------------------------------------------
* ctrl_cosim_tb.sp   d_cosim load, clock and thermometer check of lubin_ctrl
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

* Code sweep. From 30.4 ns CODE_FINE is written at every controller edge,
* the rise code counting up from 0 and the fall code following it with
* bits 0, 2, 4 and 6 inverted, so both codes take all 128 values.
.param tc = 1.6n
.param sweep = 30.4n

vwrite   wr    0 pwl(0 0 {sweep} 0 {sweep + 15p} {vdd})
vdata0   wd0   0 pulse(0 {vdd} {sweep + 1*tc} 15p 15p {1*tc - 15p} {2*tc})
vdata1   wd1   0 pulse(0 {vdd} {sweep + 2*tc} 15p 15p {2*tc - 15p} {4*tc})
vdata2   wd2   0 pulse(0 {vdd} {sweep + 4*tc} 15p 15p {4*tc - 15p} {8*tc})
vdata3   wd3   0 pulse(0 {vdd} {sweep + 8*tc} 15p 15p {8*tc - 15p} {16*tc})
vdata4   wd4   0 pulse(0 {vdd} {sweep + 16*tc} 15p 15p {16*tc - 15p} {32*tc})
vdata5   wd5   0 pulse(0 {vdd} {sweep + 32*tc} 15p 15p {32*tc - 15p} {64*tc})
vdata6   wd6   0 pulse(0 {vdd} {sweep + 64*tc} 15p 15p {64*tc - 15p} {128*tc})
vdata7   wd7   0 0
vdata8   wd8   0 pulse({vdd} 0 {sweep + 1*tc} 15p 15p {1*tc - 15p} {2*tc})
vdata9   wd9   0 pulse(0 {vdd} {sweep + 2*tc} 15p 15p {2*tc - 15p} {4*tc})
vdata10  wd10  0 pulse({vdd} 0 {sweep + 4*tc} 15p 15p {4*tc - 15p} {8*tc})
vdata11  wd11  0 pulse(0 {vdd} {sweep + 8*tc} 15p 15p {8*tc - 15p} {16*tc})
vdata12  wd12  0 pulse({vdd} 0 {sweep + 16*tc} 15p 15p {16*tc - 15p} {32*tc})
vdata13  wd13  0 pulse(0 {vdd} {sweep + 32*tc} 15p 15p {32*tc - 15p} {64*tc})
vdata14  wd14  0 pulse({vdd} 0 {sweep + 64*tc} 15p 15p {64*tc - 15p} {128*tc})
vdata15  wd15  0 0

* Rise word votes early (five ones), fall word votes late (three ones),
* the read port is left on CODE_FINE, and freeze and dvfs_point are held
* low.
aindigital
+ [ clk rst
+   hi hi hi hi hi lo lo lo
+   hi hi hi lo lo lo lo lo
+   wr
+   hi hi lo lo
+   wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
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
+ [ d_pol d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5 d_coarse6
+   d_coarse7 d_coarse8 d_coarse9 d_coarse10 d_coarse11 d_coarse12 d_coarse13
+   d_coarse14 d_coarse15 d_coarse16 d_coarse17 d_rise0 d_rise1 d_rise2 d_rise3
+   d_rise4 d_rise5 d_rise6 d_fall0 d_fall1 d_fall2 d_fall3 d_fall4 d_fall5
+   d_fall6 d_fall_enable d_tile_hold d_lock d_loss_of_lock d_out_of_range
+   d_reg_rdata0 d_reg_rdata1 d_reg_rdata2 d_reg_rdata3 d_reg_rdata4
+   d_reg_rdata5 d_reg_rdata6 d_reg_rdata7 d_reg_rdata8 d_reg_rdata9
+   d_reg_rdata10 d_reg_rdata11 d_reg_rdata12 d_reg_rdata13 d_reg_rdata14
+   d_reg_rdata15 d_rise_t0 d_rise_t1 d_rise_t2 d_rise_t3 d_rise_t4 d_rise_t5
+   d_rise_t6 d_rise_t7 d_rise_t8 d_rise_t9 d_rise_t10 d_rise_t11 d_rise_t12
+   d_rise_t13 d_rise_t14 d_rise_t15 d_rise_t16 d_rise_t17 d_rise_t18 d_rise_t19
+   d_rise_t20 d_rise_t21 d_rise_t22 d_rise_t23 d_rise_t24 d_rise_t25 d_rise_t26
+   d_rise_t27 d_rise_t28 d_rise_t29 d_rise_t30 d_rise_t31 d_rise_t32 d_rise_t33
+   d_rise_t34 d_rise_t35 d_rise_t36 d_rise_t37 d_rise_t38 d_rise_t39 d_rise_t40
+   d_rise_t41 d_rise_t42 d_rise_t43 d_rise_t44 d_rise_t45 d_rise_t46 d_rise_t47
+   d_rise_t48 d_rise_t49 d_rise_t50 d_rise_t51 d_rise_t52 d_rise_t53 d_rise_t54
+   d_rise_t55 d_rise_t56 d_rise_t57 d_rise_t58 d_rise_t59 d_rise_t60 d_rise_t61
+   d_rise_t62 d_rise_t63 d_rise_t64 d_rise_t65 d_rise_t66 d_rise_t67 d_rise_t68
+   d_rise_t69 d_rise_t70 d_rise_t71 d_rise_t72 d_rise_t73 d_rise_t74 d_rise_t75
+   d_rise_t76 d_rise_t77 d_rise_t78 d_rise_t79 d_rise_t80 d_rise_t81 d_rise_t82
+   d_rise_t83 d_rise_t84 d_rise_t85 d_rise_t86 d_rise_t87 d_rise_t88 d_rise_t89
+   d_rise_t90 d_rise_t91 d_rise_t92 d_rise_t93 d_rise_t94 d_rise_t95 d_rise_t96
+   d_rise_t97 d_rise_t98 d_rise_t99 d_rise_t100 d_rise_t101 d_rise_t102
+   d_rise_t103 d_rise_t104 d_rise_t105 d_rise_t106 d_rise_t107 d_rise_t108
+   d_rise_t109 d_rise_t110 d_rise_t111 d_rise_t112 d_rise_t113 d_rise_t114
+   d_rise_t115 d_rise_t116 d_rise_t117 d_rise_t118 d_rise_t119 d_rise_t120
+   d_rise_t121 d_rise_t122 d_rise_t123 d_rise_t124 d_rise_t125 d_rise_t126
+   d_fall_t0 d_fall_t1 d_fall_t2 d_fall_t3 d_fall_t4 d_fall_t5 d_fall_t6
+   d_fall_t7 d_fall_t8 d_fall_t9 d_fall_t10 d_fall_t11 d_fall_t12 d_fall_t13
+   d_fall_t14 d_fall_t15 d_fall_t16 d_fall_t17 d_fall_t18 d_fall_t19 d_fall_t20
+   d_fall_t21 d_fall_t22 d_fall_t23 d_fall_t24 d_fall_t25 d_fall_t26 d_fall_t27
+   d_fall_t28 d_fall_t29 d_fall_t30 d_fall_t31 d_fall_t32 d_fall_t33 d_fall_t34
+   d_fall_t35 d_fall_t36 d_fall_t37 d_fall_t38 d_fall_t39 d_fall_t40 d_fall_t41
+   d_fall_t42 d_fall_t43 d_fall_t44 d_fall_t45 d_fall_t46 d_fall_t47 d_fall_t48
+   d_fall_t49 d_fall_t50 d_fall_t51 d_fall_t52 d_fall_t53 d_fall_t54 d_fall_t55
+   d_fall_t56 d_fall_t57 d_fall_t58 d_fall_t59 d_fall_t60 d_fall_t61 d_fall_t62
+   d_fall_t63 d_fall_t64 d_fall_t65 d_fall_t66 d_fall_t67 d_fall_t68 d_fall_t69
+   d_fall_t70 d_fall_t71 d_fall_t72 d_fall_t73 d_fall_t74 d_fall_t75 d_fall_t76
+   d_fall_t77 d_fall_t78 d_fall_t79 d_fall_t80 d_fall_t81 d_fall_t82 d_fall_t83
+   d_fall_t84 d_fall_t85 d_fall_t86 d_fall_t87 d_fall_t88 d_fall_t89 d_fall_t90
+   d_fall_t91 d_fall_t92 d_fall_t93 d_fall_t94 d_fall_t95 d_fall_t96 d_fall_t97
+   d_fall_t98 d_fall_t99 d_fall_t100 d_fall_t101 d_fall_t102 d_fall_t103
+   d_fall_t104 d_fall_t105 d_fall_t106 d_fall_t107 d_fall_t108 d_fall_t109
+   d_fall_t110 d_fall_t111 d_fall_t112 d_fall_t113 d_fall_t114 d_fall_t115
+   d_fall_t116 d_fall_t117 d_fall_t118 d_fall_t119 d_fall_t120 d_fall_t121
+   d_fall_t122 d_fall_t123 d_fall_t124 d_fall_t125 d_fall_t126 ]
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

* ngspice 45 fails on a bridge of 200 ports or more, so each thermometer
* code has its own.
aoutrise
+ [ d_rise_t0 d_rise_t1 d_rise_t2 d_rise_t3 d_rise_t4 d_rise_t5 d_rise_t6
+   d_rise_t7 d_rise_t8 d_rise_t9 d_rise_t10 d_rise_t11 d_rise_t12 d_rise_t13
+   d_rise_t14 d_rise_t15 d_rise_t16 d_rise_t17 d_rise_t18 d_rise_t19 d_rise_t20
+   d_rise_t21 d_rise_t22 d_rise_t23 d_rise_t24 d_rise_t25 d_rise_t26 d_rise_t27
+   d_rise_t28 d_rise_t29 d_rise_t30 d_rise_t31 d_rise_t32 d_rise_t33 d_rise_t34
+   d_rise_t35 d_rise_t36 d_rise_t37 d_rise_t38 d_rise_t39 d_rise_t40 d_rise_t41
+   d_rise_t42 d_rise_t43 d_rise_t44 d_rise_t45 d_rise_t46 d_rise_t47 d_rise_t48
+   d_rise_t49 d_rise_t50 d_rise_t51 d_rise_t52 d_rise_t53 d_rise_t54 d_rise_t55
+   d_rise_t56 d_rise_t57 d_rise_t58 d_rise_t59 d_rise_t60 d_rise_t61 d_rise_t62
+   d_rise_t63 d_rise_t64 d_rise_t65 d_rise_t66 d_rise_t67 d_rise_t68 d_rise_t69
+   d_rise_t70 d_rise_t71 d_rise_t72 d_rise_t73 d_rise_t74 d_rise_t75 d_rise_t76
+   d_rise_t77 d_rise_t78 d_rise_t79 d_rise_t80 d_rise_t81 d_rise_t82 d_rise_t83
+   d_rise_t84 d_rise_t85 d_rise_t86 d_rise_t87 d_rise_t88 d_rise_t89 d_rise_t90
+   d_rise_t91 d_rise_t92 d_rise_t93 d_rise_t94 d_rise_t95 d_rise_t96 d_rise_t97
+   d_rise_t98 d_rise_t99 d_rise_t100 d_rise_t101 d_rise_t102 d_rise_t103
+   d_rise_t104 d_rise_t105 d_rise_t106 d_rise_t107 d_rise_t108 d_rise_t109
+   d_rise_t110 d_rise_t111 d_rise_t112 d_rise_t113 d_rise_t114 d_rise_t115
+   d_rise_t116 d_rise_t117 d_rise_t118 d_rise_t119 d_rise_t120 d_rise_t121
+   d_rise_t122 d_rise_t123 d_rise_t124 d_rise_t125 d_rise_t126 ]
+ [ rise_t0 rise_t1 rise_t2 rise_t3 rise_t4 rise_t5 rise_t6 rise_t7 rise_t8
+   rise_t9 rise_t10 rise_t11 rise_t12 rise_t13 rise_t14 rise_t15 rise_t16
+   rise_t17 rise_t18 rise_t19 rise_t20 rise_t21 rise_t22 rise_t23 rise_t24
+   rise_t25 rise_t26 rise_t27 rise_t28 rise_t29 rise_t30 rise_t31 rise_t32
+   rise_t33 rise_t34 rise_t35 rise_t36 rise_t37 rise_t38 rise_t39 rise_t40
+   rise_t41 rise_t42 rise_t43 rise_t44 rise_t45 rise_t46 rise_t47 rise_t48
+   rise_t49 rise_t50 rise_t51 rise_t52 rise_t53 rise_t54 rise_t55 rise_t56
+   rise_t57 rise_t58 rise_t59 rise_t60 rise_t61 rise_t62 rise_t63 rise_t64
+   rise_t65 rise_t66 rise_t67 rise_t68 rise_t69 rise_t70 rise_t71 rise_t72
+   rise_t73 rise_t74 rise_t75 rise_t76 rise_t77 rise_t78 rise_t79 rise_t80
+   rise_t81 rise_t82 rise_t83 rise_t84 rise_t85 rise_t86 rise_t87 rise_t88
+   rise_t89 rise_t90 rise_t91 rise_t92 rise_t93 rise_t94 rise_t95 rise_t96
+   rise_t97 rise_t98 rise_t99 rise_t100 rise_t101 rise_t102 rise_t103 rise_t104
+   rise_t105 rise_t106 rise_t107 rise_t108 rise_t109 rise_t110 rise_t111
+   rise_t112 rise_t113 rise_t114 rise_t115 rise_t116 rise_t117 rise_t118
+   rise_t119 rise_t120 rise_t121 rise_t122 rise_t123 rise_t124 rise_t125
+   rise_t126 ]
+ to_analog

aoutfall
+ [ d_fall_t0 d_fall_t1 d_fall_t2 d_fall_t3 d_fall_t4 d_fall_t5 d_fall_t6
+   d_fall_t7 d_fall_t8 d_fall_t9 d_fall_t10 d_fall_t11 d_fall_t12 d_fall_t13
+   d_fall_t14 d_fall_t15 d_fall_t16 d_fall_t17 d_fall_t18 d_fall_t19 d_fall_t20
+   d_fall_t21 d_fall_t22 d_fall_t23 d_fall_t24 d_fall_t25 d_fall_t26 d_fall_t27
+   d_fall_t28 d_fall_t29 d_fall_t30 d_fall_t31 d_fall_t32 d_fall_t33 d_fall_t34
+   d_fall_t35 d_fall_t36 d_fall_t37 d_fall_t38 d_fall_t39 d_fall_t40 d_fall_t41
+   d_fall_t42 d_fall_t43 d_fall_t44 d_fall_t45 d_fall_t46 d_fall_t47 d_fall_t48
+   d_fall_t49 d_fall_t50 d_fall_t51 d_fall_t52 d_fall_t53 d_fall_t54 d_fall_t55
+   d_fall_t56 d_fall_t57 d_fall_t58 d_fall_t59 d_fall_t60 d_fall_t61 d_fall_t62
+   d_fall_t63 d_fall_t64 d_fall_t65 d_fall_t66 d_fall_t67 d_fall_t68 d_fall_t69
+   d_fall_t70 d_fall_t71 d_fall_t72 d_fall_t73 d_fall_t74 d_fall_t75 d_fall_t76
+   d_fall_t77 d_fall_t78 d_fall_t79 d_fall_t80 d_fall_t81 d_fall_t82 d_fall_t83
+   d_fall_t84 d_fall_t85 d_fall_t86 d_fall_t87 d_fall_t88 d_fall_t89 d_fall_t90
+   d_fall_t91 d_fall_t92 d_fall_t93 d_fall_t94 d_fall_t95 d_fall_t96 d_fall_t97
+   d_fall_t98 d_fall_t99 d_fall_t100 d_fall_t101 d_fall_t102 d_fall_t103
+   d_fall_t104 d_fall_t105 d_fall_t106 d_fall_t107 d_fall_t108 d_fall_t109
+   d_fall_t110 d_fall_t111 d_fall_t112 d_fall_t113 d_fall_t114 d_fall_t115
+   d_fall_t116 d_fall_t117 d_fall_t118 d_fall_t119 d_fall_t120 d_fall_t121
+   d_fall_t122 d_fall_t123 d_fall_t124 d_fall_t125 d_fall_t126 ]
+ [ fall_t0 fall_t1 fall_t2 fall_t3 fall_t4 fall_t5 fall_t6 fall_t7 fall_t8
+   fall_t9 fall_t10 fall_t11 fall_t12 fall_t13 fall_t14 fall_t15 fall_t16
+   fall_t17 fall_t18 fall_t19 fall_t20 fall_t21 fall_t22 fall_t23 fall_t24
+   fall_t25 fall_t26 fall_t27 fall_t28 fall_t29 fall_t30 fall_t31 fall_t32
+   fall_t33 fall_t34 fall_t35 fall_t36 fall_t37 fall_t38 fall_t39 fall_t40
+   fall_t41 fall_t42 fall_t43 fall_t44 fall_t45 fall_t46 fall_t47 fall_t48
+   fall_t49 fall_t50 fall_t51 fall_t52 fall_t53 fall_t54 fall_t55 fall_t56
+   fall_t57 fall_t58 fall_t59 fall_t60 fall_t61 fall_t62 fall_t63 fall_t64
+   fall_t65 fall_t66 fall_t67 fall_t68 fall_t69 fall_t70 fall_t71 fall_t72
+   fall_t73 fall_t74 fall_t75 fall_t76 fall_t77 fall_t78 fall_t79 fall_t80
+   fall_t81 fall_t82 fall_t83 fall_t84 fall_t85 fall_t86 fall_t87 fall_t88
+   fall_t89 fall_t90 fall_t91 fall_t92 fall_t93 fall_t94 fall_t95 fall_t96
+   fall_t97 fall_t98 fall_t99 fall_t100 fall_t101 fall_t102 fall_t103 fall_t104
+   fall_t105 fall_t106 fall_t107 fall_t108 fall_t109 fall_t110 fall_t111
+   fall_t112 fall_t113 fall_t114 fall_t115 fall_t116 fall_t117 fall_t118
+   fall_t119 fall_t120 fall_t121 fall_t122 fall_t123 fall_t124 fall_t125
+   fall_t126 ]
+ to_analog

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

.options method=trap noinit
.tran 10p 236n

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* The search starts at the 12.0 ns edge, after two reset synchronizer
* cycles and four wait cycles, with both fine codes at 64. The search opens
* with the period check of the double-edge mode, one probe a coarse code
* from 0 up, so it steps through coarse codes 0, 1, 2 and 3, three cycles
* each, while tile_hold stays high and lock stays low; the code sweep's
* first write ends the search before the check has its 14 equal votes.
*
* During the code sweep every thermometer line is compared, in the low
* phase of each controller cycle, with the codes read back on CODE_FINE.
* Line k is high for code > k on a PMOS-leg line (even rise lines, odd
* fall lines) and low for code > k on an NMOS-leg line.

.control
set num_threads=1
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
if end_time < 235.99e-9
  let failures = failures + 1
end
if abs(coarse_reset - 8) > 0.1
  let failures = failures + 1
end
if abs(coarse_first - 0) > 0.1
  let failures = failures + 1
end
if abs(coarse_second - 1) > 0.1
  let failures = failures + 1
end
if abs(coarse_third - 2) > 0.1
  let failures = failures + 1
end
if abs(coarse_end - 3) > 0.1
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

* Code sweep, each figure set to a failing value before it is taken
let settled = (v(clk) lt 0.01) and (time gt 32n)
let code_errors = 1
let code_errors = vecmax(settled and ((abs(rise_code - read_rise) gt 0.1)
+ or (abs(fall_code - read_fall) gt 0.1)))
let line_errors = 0
let codes_missing = 0
let k = 0
while k < 128
  let rise_seen = 0
  let fall_seen = 0
  let rise_seen = vecmax(settled and (abs(read_rise - k) lt 0.1))
  let fall_seen = vecmax(settled and (abs(read_fall - k) lt 0.1))
  let codes_missing = codes_missing + 2 - rise_seen - fall_seen
  if k < 127
    let odd = k - 2*floor(k/2)
    let rise_want = (read_rise gt (k + 0.5)) ne odd
    let fall_want = (read_fall gt (k + 0.5)) ne (1 - odd)
    let rise_wrong = 1
    let fall_wrong = 1
    let rise_wrong = vecmax(settled and ((v(rise_t$&k) gt unit/2) ne rise_want))
    let fall_wrong = vecmax(settled and ((v(fall_t$&k) gt unit/2) ne fall_want))
    if rise_wrong > 0
      echo rise_t$&k does not follow the rise code
    end
    if fall_wrong > 0
      echo fall_t$&k does not follow the fall code
    end
    let line_errors = line_errors + rise_wrong + fall_wrong
  end
  let k = k + 1
end
let failures = failures + code_errors + line_errors + codes_missing

print coarse_reset coarse_first coarse_second coarse_third coarse_end rise_end fall_end
print code_errors line_errors codes_missing
if failures = 0
  echo ctrl_cosim: pass
else
  echo ctrl_cosim: fail
  print failures
  quit 1
end
.endc

.end
