* ------------------------------------------------------------------------------
* fine_line.sp   16 digitally starved stages with thermometer legs
* ------------------------------------------------------------------------------
* Line k of a code drives one leg of stage k mod 16, leg k div 16. The rise
* code takes the side that carries the line's falling output edge, which the
* inverting tile buffer turns into the tile's rising edge: the pull-ups of
* even stages and the pull-downs of odd stages. The fall code takes the
* other side. Stage 15 has seven legs a side, and its eighth is held off so
* that every stage is alike. Line k carries the thermometer bit code > k in
* the polarity of its leg, so it is high above k on a PMOS leg and low above
* k on an NMOS leg, and a higher code only adds delay to its own edge.

.subckt fine_line in out vdd vss rise_t0 rise_t1 rise_t2 rise_t3 rise_t4 rise_t5 rise_t6 rise_t7
+ rise_t8 rise_t9 rise_t10 rise_t11 rise_t12 rise_t13 rise_t14 rise_t15 rise_t16 rise_t17 rise_t18
+ rise_t19 rise_t20 rise_t21 rise_t22 rise_t23 rise_t24 rise_t25 rise_t26 rise_t27 rise_t28 rise_t29
+ rise_t30 rise_t31 rise_t32 rise_t33 rise_t34 rise_t35 rise_t36 rise_t37 rise_t38 rise_t39 rise_t40
+ rise_t41 rise_t42 rise_t43 rise_t44 rise_t45 rise_t46 rise_t47 rise_t48 rise_t49 rise_t50 rise_t51
+ rise_t52 rise_t53 rise_t54 rise_t55 rise_t56 rise_t57 rise_t58 rise_t59 rise_t60 rise_t61 rise_t62
+ rise_t63 rise_t64 rise_t65 rise_t66 rise_t67 rise_t68 rise_t69 rise_t70 rise_t71 rise_t72 rise_t73
+ rise_t74 rise_t75 rise_t76 rise_t77 rise_t78 rise_t79 rise_t80 rise_t81 rise_t82 rise_t83 rise_t84
+ rise_t85 rise_t86 rise_t87 rise_t88 rise_t89 rise_t90 rise_t91 rise_t92 rise_t93 rise_t94 rise_t95
+ rise_t96 rise_t97 rise_t98 rise_t99 rise_t100 rise_t101 rise_t102 rise_t103 rise_t104 rise_t105
+ rise_t106 rise_t107 rise_t108 rise_t109 rise_t110 rise_t111 rise_t112 rise_t113 rise_t114
+ rise_t115 rise_t116 rise_t117 rise_t118 rise_t119 rise_t120 rise_t121 rise_t122 rise_t123
+ rise_t124 rise_t125 rise_t126 fall_t0 fall_t1 fall_t2 fall_t3 fall_t4 fall_t5 fall_t6 fall_t7
+ fall_t8 fall_t9 fall_t10 fall_t11 fall_t12 fall_t13 fall_t14 fall_t15 fall_t16 fall_t17 fall_t18
+ fall_t19 fall_t20 fall_t21 fall_t22 fall_t23 fall_t24 fall_t25 fall_t26 fall_t27 fall_t28 fall_t29
+ fall_t30 fall_t31 fall_t32 fall_t33 fall_t34 fall_t35 fall_t36 fall_t37 fall_t38 fall_t39 fall_t40
+ fall_t41 fall_t42 fall_t43 fall_t44 fall_t45 fall_t46 fall_t47 fall_t48 fall_t49 fall_t50 fall_t51
+ fall_t52 fall_t53 fall_t54 fall_t55 fall_t56 fall_t57 fall_t58 fall_t59 fall_t60 fall_t61 fall_t62
+ fall_t63 fall_t64 fall_t65 fall_t66 fall_t67 fall_t68 fall_t69 fall_t70 fall_t71 fall_t72 fall_t73
+ fall_t74 fall_t75 fall_t76 fall_t77 fall_t78 fall_t79 fall_t80 fall_t81 fall_t82 fall_t83 fall_t84
+ fall_t85 fall_t86 fall_t87 fall_t88 fall_t89 fall_t90 fall_t91 fall_t92 fall_t93 fall_t94 fall_t95
+ fall_t96 fall_t97 fall_t98 fall_t99 fall_t100 fall_t101 fall_t102 fall_t103 fall_t104 fall_t105
+ fall_t106 fall_t107 fall_t108 fall_t109 fall_t110 fall_t111 fall_t112 fall_t113 fall_t114
+ fall_t115 fall_t116 fall_t117 fall_t118 fall_t119 fall_t120 fall_t121 fall_t122 fall_t123
+ fall_t124 fall_t125 fall_t126

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* leg pins p0 to p7 of the pull-up, then n0 to n7 of the pull-down

Xstage0   in       stage0
+ rise_t0    rise_t16   rise_t32   rise_t48   rise_t64   rise_t80   rise_t96   rise_t112
+ fall_t0    fall_t16   fall_t32   fall_t48   fall_t64   fall_t80   fall_t96   fall_t112
+ vdd vss fine_stage

Xstage1   stage0   stage1
+ fall_t1    fall_t17   fall_t33   fall_t49   fall_t65   fall_t81   fall_t97   fall_t113
+ rise_t1    rise_t17   rise_t33   rise_t49   rise_t65   rise_t81   rise_t97   rise_t113
+ vdd vss fine_stage

Xstage2   stage1   stage2
+ rise_t2    rise_t18   rise_t34   rise_t50   rise_t66   rise_t82   rise_t98   rise_t114
+ fall_t2    fall_t18   fall_t34   fall_t50   fall_t66   fall_t82   fall_t98   fall_t114
+ vdd vss fine_stage

Xstage3   stage2   stage3
+ fall_t3    fall_t19   fall_t35   fall_t51   fall_t67   fall_t83   fall_t99   fall_t115
+ rise_t3    rise_t19   rise_t35   rise_t51   rise_t67   rise_t83   rise_t99   rise_t115
+ vdd vss fine_stage

Xstage4   stage3   stage4
+ rise_t4    rise_t20   rise_t36   rise_t52   rise_t68   rise_t84   rise_t100  rise_t116
+ fall_t4    fall_t20   fall_t36   fall_t52   fall_t68   fall_t84   fall_t100  fall_t116
+ vdd vss fine_stage

Xstage5   stage4   stage5
+ fall_t5    fall_t21   fall_t37   fall_t53   fall_t69   fall_t85   fall_t101  fall_t117
+ rise_t5    rise_t21   rise_t37   rise_t53   rise_t69   rise_t85   rise_t101  rise_t117
+ vdd vss fine_stage

Xstage6   stage5   stage6
+ rise_t6    rise_t22   rise_t38   rise_t54   rise_t70   rise_t86   rise_t102  rise_t118
+ fall_t6    fall_t22   fall_t38   fall_t54   fall_t70   fall_t86   fall_t102  fall_t118
+ vdd vss fine_stage

Xstage7   stage6   stage7
+ fall_t7    fall_t23   fall_t39   fall_t55   fall_t71   fall_t87   fall_t103  fall_t119
+ rise_t7    rise_t23   rise_t39   rise_t55   rise_t71   rise_t87   rise_t103  rise_t119
+ vdd vss fine_stage

Xstage8   stage7   stage8
+ rise_t8    rise_t24   rise_t40   rise_t56   rise_t72   rise_t88   rise_t104  rise_t120
+ fall_t8    fall_t24   fall_t40   fall_t56   fall_t72   fall_t88   fall_t104  fall_t120
+ vdd vss fine_stage

Xstage9   stage8   stage9
+ fall_t9    fall_t25   fall_t41   fall_t57   fall_t73   fall_t89   fall_t105  fall_t121
+ rise_t9    rise_t25   rise_t41   rise_t57   rise_t73   rise_t89   rise_t105  rise_t121
+ vdd vss fine_stage

Xstage10  stage9   stage10
+ rise_t10   rise_t26   rise_t42   rise_t58   rise_t74   rise_t90   rise_t106  rise_t122
+ fall_t10   fall_t26   fall_t42   fall_t58   fall_t74   fall_t90   fall_t106  fall_t122
+ vdd vss fine_stage

Xstage11  stage10  stage11
+ fall_t11   fall_t27   fall_t43   fall_t59   fall_t75   fall_t91   fall_t107  fall_t123
+ rise_t11   rise_t27   rise_t43   rise_t59   rise_t75   rise_t91   rise_t107  rise_t123
+ vdd vss fine_stage

Xstage12  stage11  stage12
+ rise_t12   rise_t28   rise_t44   rise_t60   rise_t76   rise_t92   rise_t108  rise_t124
+ fall_t12   fall_t28   fall_t44   fall_t60   fall_t76   fall_t92   fall_t108  fall_t124
+ vdd vss fine_stage

Xstage13  stage12  stage13
+ fall_t13   fall_t29   fall_t45   fall_t61   fall_t77   fall_t93   fall_t109  fall_t125
+ rise_t13   rise_t29   rise_t45   rise_t61   rise_t77   rise_t93   rise_t109  rise_t125
+ vdd vss fine_stage

Xstage14  stage13  stage14
+ rise_t14   rise_t30   rise_t46   rise_t62   rise_t78   rise_t94   rise_t110  rise_t126
+ fall_t14   fall_t30   fall_t46   fall_t62   fall_t78   fall_t94   fall_t110  fall_t126
+ vdd vss fine_stage

Xstage15  stage14  out
+ fall_t15   fall_t31   fall_t47   fall_t63   fall_t79   fall_t95   fall_t111  vdd
+ rise_t15   rise_t31   rise_t47   rise_t63   rise_t79   rise_t95   rise_t111  vss
+ vdd vss fine_stage

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
* The tile buffer's 2-fin input is a light load, so stage 15 gets gate
* capacitance that brings its leg steps to those of the other stages.

Nloadp    vdd   out   vdd   vdd  pmos_lvt   nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}
Nloadn    vss   out   vss   vss  nmos_lvt   nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}

.ends fine_line
