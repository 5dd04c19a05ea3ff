* ------------------------------------------------------------------------------
* decision_shift.sp   decision shift register and word register
* ------------------------------------------------------------------------------

.subckt decision_shift clk d ctl_clk word0 word1 word2 word3 word4 word5 word6 word7 vdd vss

* ------------------------------------------------------------------------------
* clock buffers
* ------------------------------------------------------------------------------
Nnclkin       clk_b        clk          vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: light load on clk_rise
Npclkin       clk_b        clk          vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: light load on clk_rise
Nnclkout      shift_clk    clk_b        vss          vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: early shift clock for the hold margin
Npclkout      shift_clk    clk_b        vdd          vdd  pmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: early shift clock for the hold margin
Nnctlin       ctl_clk_b    ctl_clk      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: light load on ctl_clk
Npctlin       ctl_clk_b    ctl_clk      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: light load on ctl_clk
Nnctlout      word_clk     ctl_clk_b    vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: eight flops of clock load
Npctlout      word_clk     ctl_clk_b    vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: eight flops of clock load

* ------------------------------------------------------------------------------
* shift register, newest decision in bit 7
* ------------------------------------------------------------------------------
* bit 7
Npshift7a     shift7_up    d            vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift7b     shift7_x     shift_clk    shift7_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift7a
Nnshift7a     shift7_x     d            vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift7c     shift7_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift7b     shift7_y     shift7_x     shift7_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift7c     shift7_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift7d     shift7_z     shift7_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift7d     shift7_z     shift_clk    shift7_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift7e     shift7_zdown shift7_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift7q     bit7         shift7_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift7q     bit7         shift7_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 6
Npshift6a     shift6_up    bit7         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift6b     shift6_x     shift_clk    shift6_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift6a
Nnshift6a     shift6_x     bit7         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift6c     shift6_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift6b     shift6_y     shift6_x     shift6_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift6c     shift6_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift6d     shift6_z     shift6_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift6d     shift6_z     shift_clk    shift6_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift6e     shift6_zdown shift6_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift6q     bit6         shift6_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift6q     bit6         shift6_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 5
Npshift5a     shift5_up    bit6         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift5b     shift5_x     shift_clk    shift5_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift5a
Nnshift5a     shift5_x     bit6         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift5c     shift5_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift5b     shift5_y     shift5_x     shift5_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift5c     shift5_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift5d     shift5_z     shift5_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift5d     shift5_z     shift_clk    shift5_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift5e     shift5_zdown shift5_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift5q     bit5         shift5_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift5q     bit5         shift5_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 4
Npshift4a     shift4_up    bit5         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift4b     shift4_x     shift_clk    shift4_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift4a
Nnshift4a     shift4_x     bit5         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift4c     shift4_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift4b     shift4_y     shift4_x     shift4_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift4c     shift4_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift4d     shift4_z     shift4_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift4d     shift4_z     shift_clk    shift4_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift4e     shift4_zdown shift4_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift4q     bit4         shift4_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift4q     bit4         shift4_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 3
Npshift3a     shift3_up    bit4         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift3b     shift3_x     shift_clk    shift3_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift3a
Nnshift3a     shift3_x     bit4         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift3c     shift3_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift3b     shift3_y     shift3_x     shift3_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift3c     shift3_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift3d     shift3_z     shift3_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift3d     shift3_z     shift_clk    shift3_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift3e     shift3_zdown shift3_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift3q     bit3         shift3_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift3q     bit3         shift3_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 2
Npshift2a     shift2_up    bit3         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift2b     shift2_x     shift_clk    shift2_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift2a
Nnshift2a     shift2_x     bit3         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift2c     shift2_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift2b     shift2_y     shift2_x     shift2_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift2c     shift2_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift2d     shift2_z     shift2_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift2d     shift2_z     shift_clk    shift2_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift2e     shift2_zdown shift2_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift2q     bit2         shift2_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift2q     bit2         shift2_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 1
Npshift1a     shift1_up    bit2         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift1b     shift1_x     shift_clk    shift1_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift1a
Nnshift1a     shift1_x     bit2         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift1c     shift1_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift1b     shift1_y     shift1_x     shift1_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift1c     shift1_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift1d     shift1_z     shift1_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift1d     shift1_z     shift_clk    shift1_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift1e     shift1_zdown shift1_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift1q     bit1         shift1_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift1q     bit1         shift1_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* bit 0
Npshift0a     shift0_up    bit1         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npshift0b     shift0_x     shift_clk    shift0_up    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npshift0a
Nnshift0a     shift0_x     bit1         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npshift0c     shift0_y     shift_clk    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnshift0b     shift0_y     shift0_x     shift0_ydown vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnshift0c     shift0_ydown shift_clk    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npshift0d     shift0_z     shift0_y     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift0d     shift0_z     shift_clk    shift0_zdown vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnshift0e     shift0_zdown shift0_y     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npshift0q     bit0         shift0_z     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnshift0q     bit0         shift0_z     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* ------------------------------------------------------------------------------
* word register
* ------------------------------------------------------------------------------
* word 7
Npword7a      word7_up     bit7         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword7b      word7_x      word_clk     word7_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword7a
Nnword7a      word7_x      bit7         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword7c      word7_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword7b      word7_y      word7_x      word7_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword7c      word7_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword7d      word7_z      word7_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword7d      word7_z      word_clk     word7_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword7e      word7_zdown  word7_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword7q      word7        word7_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword7q      word7        word7_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 6
Npword6a      word6_up     bit6         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword6b      word6_x      word_clk     word6_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword6a
Nnword6a      word6_x      bit6         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword6c      word6_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword6b      word6_y      word6_x      word6_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword6c      word6_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword6d      word6_z      word6_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword6d      word6_z      word_clk     word6_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword6e      word6_zdown  word6_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword6q      word6        word6_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword6q      word6        word6_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 5
Npword5a      word5_up     bit5         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword5b      word5_x      word_clk     word5_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword5a
Nnword5a      word5_x      bit5         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword5c      word5_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword5b      word5_y      word5_x      word5_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword5c      word5_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword5d      word5_z      word5_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword5d      word5_z      word_clk     word5_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword5e      word5_zdown  word5_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword5q      word5        word5_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword5q      word5        word5_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 4
Npword4a      word4_up     bit4         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword4b      word4_x      word_clk     word4_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword4a
Nnword4a      word4_x      bit4         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword4c      word4_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword4b      word4_y      word4_x      word4_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword4c      word4_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword4d      word4_z      word4_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword4d      word4_z      word_clk     word4_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword4e      word4_zdown  word4_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword4q      word4        word4_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword4q      word4        word4_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 3
Npword3a      word3_up     bit3         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword3b      word3_x      word_clk     word3_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword3a
Nnword3a      word3_x      bit3         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword3c      word3_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword3b      word3_y      word3_x      word3_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword3c      word3_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword3d      word3_z      word3_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword3d      word3_z      word_clk     word3_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword3e      word3_zdown  word3_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword3q      word3        word3_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword3q      word3        word3_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 2
Npword2a      word2_up     bit2         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword2b      word2_x      word_clk     word2_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword2a
Nnword2a      word2_x      bit2         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword2c      word2_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword2b      word2_y      word2_x      word2_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword2c      word2_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword2d      word2_z      word2_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword2d      word2_z      word_clk     word2_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword2e      word2_zdown  word2_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword2q      word2        word2_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword2q      word2        word2_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 1
Npword1a      word1_up     bit1         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword1b      word1_x      word_clk     word1_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword1a
Nnword1a      word1_x      bit1         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword1c      word1_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword1b      word1_y      word1_x      word1_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword1c      word1_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword1d      word1_z      word1_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword1d      word1_z      word_clk     word1_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword1e      word1_zdown  word1_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword1q      word1        word1_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword1q      word1        word1_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* word 0
Npword0a      word0_up     bit0         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: precharge half a period
Npword0b      word0_x      word_clk     word0_up     vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Npword0a
Nnword0a      word0_x      bit0         vss          vss  nmos_rvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin rvt: slows the input stage, shortens the hold time
Npword0c      word0_y      word_clk     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fin: precharge
Nnword0b      word0_y      word0_x      word0_ydown  vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Nnword0c      word0_ydown  word_clk     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: y falls before a late rising d can pull x down
Npword0d      word0_z      word0_y      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword0d      word0_z      word_clk     word0_zdown  vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Nnword0e      word0_zdown  word0_y      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: output stage
Npword0q      word0        word0_z      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input
Nnword0q      word0        word0_z      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: drives one flop input

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
Cclk_b         clk_b        vss  {0.15f*cap_scale*wire_scale}
Cshift_clk     shift_clk    vss  {0.15f*cap_scale*wire_scale}
Cctl_clk_b     ctl_clk_b    vss  {0.15f*cap_scale*wire_scale}
Cword_clk      word_clk     vss  {0.15f*cap_scale*wire_scale}
Cshift7_up     shift7_up    vss  {0.15f*cap_scale*wire_scale}
Cshift7_x      shift7_x     vss  {0.15f*cap_scale*wire_scale}
Cshift7_y      shift7_y     vss  {0.15f*cap_scale*wire_scale}
Cshift7_ydown  shift7_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift7_zdown  shift7_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift7_z      shift7_z     vss  {0.15f*cap_scale*wire_scale}
Cbit7          bit7         vss  {0.15f*cap_scale*wire_scale}
Cshift6_up     shift6_up    vss  {0.15f*cap_scale*wire_scale}
Cshift6_x      shift6_x     vss  {0.15f*cap_scale*wire_scale}
Cshift6_y      shift6_y     vss  {0.15f*cap_scale*wire_scale}
Cshift6_ydown  shift6_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift6_zdown  shift6_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift6_z      shift6_z     vss  {0.15f*cap_scale*wire_scale}
Cbit6          bit6         vss  {0.15f*cap_scale*wire_scale}
Cshift5_up     shift5_up    vss  {0.15f*cap_scale*wire_scale}
Cshift5_x      shift5_x     vss  {0.15f*cap_scale*wire_scale}
Cshift5_y      shift5_y     vss  {0.15f*cap_scale*wire_scale}
Cshift5_ydown  shift5_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift5_zdown  shift5_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift5_z      shift5_z     vss  {0.15f*cap_scale*wire_scale}
Cbit5          bit5         vss  {0.15f*cap_scale*wire_scale}
Cshift4_up     shift4_up    vss  {0.15f*cap_scale*wire_scale}
Cshift4_x      shift4_x     vss  {0.15f*cap_scale*wire_scale}
Cshift4_y      shift4_y     vss  {0.15f*cap_scale*wire_scale}
Cshift4_ydown  shift4_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift4_zdown  shift4_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift4_z      shift4_z     vss  {0.15f*cap_scale*wire_scale}
Cbit4          bit4         vss  {0.15f*cap_scale*wire_scale}
Cshift3_up     shift3_up    vss  {0.15f*cap_scale*wire_scale}
Cshift3_x      shift3_x     vss  {0.15f*cap_scale*wire_scale}
Cshift3_y      shift3_y     vss  {0.15f*cap_scale*wire_scale}
Cshift3_ydown  shift3_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift3_zdown  shift3_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift3_z      shift3_z     vss  {0.15f*cap_scale*wire_scale}
Cbit3          bit3         vss  {0.15f*cap_scale*wire_scale}
Cshift2_up     shift2_up    vss  {0.15f*cap_scale*wire_scale}
Cshift2_x      shift2_x     vss  {0.15f*cap_scale*wire_scale}
Cshift2_y      shift2_y     vss  {0.15f*cap_scale*wire_scale}
Cshift2_ydown  shift2_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift2_zdown  shift2_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift2_z      shift2_z     vss  {0.15f*cap_scale*wire_scale}
Cbit2          bit2         vss  {0.15f*cap_scale*wire_scale}
Cshift1_up     shift1_up    vss  {0.15f*cap_scale*wire_scale}
Cshift1_x      shift1_x     vss  {0.15f*cap_scale*wire_scale}
Cshift1_y      shift1_y     vss  {0.15f*cap_scale*wire_scale}
Cshift1_ydown  shift1_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift1_zdown  shift1_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift1_z      shift1_z     vss  {0.15f*cap_scale*wire_scale}
Cbit1          bit1         vss  {0.15f*cap_scale*wire_scale}
Cshift0_up     shift0_up    vss  {0.15f*cap_scale*wire_scale}
Cshift0_x      shift0_x     vss  {0.15f*cap_scale*wire_scale}
Cshift0_y      shift0_y     vss  {0.15f*cap_scale*wire_scale}
Cshift0_ydown  shift0_ydown vss  {0.15f*cap_scale*wire_scale}
Cshift0_zdown  shift0_zdown vss  {0.15f*cap_scale*wire_scale}
Cshift0_z      shift0_z     vss  {0.15f*cap_scale*wire_scale}
Cbit0          bit0         vss  {0.15f*cap_scale*wire_scale}
Cword7_up      word7_up     vss  {0.15f*cap_scale*wire_scale}
Cword7_x       word7_x      vss  {0.15f*cap_scale*wire_scale}
Cword7_y       word7_y      vss  {0.15f*cap_scale*wire_scale}
Cword7_ydown   word7_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword7_zdown   word7_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword7_z       word7_z      vss  {0.15f*cap_scale*wire_scale}
Cword7         word7        vss  {0.15f*cap_scale*wire_scale}
Cword6_up      word6_up     vss  {0.15f*cap_scale*wire_scale}
Cword6_x       word6_x      vss  {0.15f*cap_scale*wire_scale}
Cword6_y       word6_y      vss  {0.15f*cap_scale*wire_scale}
Cword6_ydown   word6_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword6_zdown   word6_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword6_z       word6_z      vss  {0.15f*cap_scale*wire_scale}
Cword6         word6        vss  {0.15f*cap_scale*wire_scale}
Cword5_up      word5_up     vss  {0.15f*cap_scale*wire_scale}
Cword5_x       word5_x      vss  {0.15f*cap_scale*wire_scale}
Cword5_y       word5_y      vss  {0.15f*cap_scale*wire_scale}
Cword5_ydown   word5_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword5_zdown   word5_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword5_z       word5_z      vss  {0.15f*cap_scale*wire_scale}
Cword5         word5        vss  {0.15f*cap_scale*wire_scale}
Cword4_up      word4_up     vss  {0.15f*cap_scale*wire_scale}
Cword4_x       word4_x      vss  {0.15f*cap_scale*wire_scale}
Cword4_y       word4_y      vss  {0.15f*cap_scale*wire_scale}
Cword4_ydown   word4_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword4_zdown   word4_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword4_z       word4_z      vss  {0.15f*cap_scale*wire_scale}
Cword4         word4        vss  {0.15f*cap_scale*wire_scale}
Cword3_up      word3_up     vss  {0.15f*cap_scale*wire_scale}
Cword3_x       word3_x      vss  {0.15f*cap_scale*wire_scale}
Cword3_y       word3_y      vss  {0.15f*cap_scale*wire_scale}
Cword3_ydown   word3_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword3_zdown   word3_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword3_z       word3_z      vss  {0.15f*cap_scale*wire_scale}
Cword3         word3        vss  {0.15f*cap_scale*wire_scale}
Cword2_up      word2_up     vss  {0.15f*cap_scale*wire_scale}
Cword2_x       word2_x      vss  {0.15f*cap_scale*wire_scale}
Cword2_y       word2_y      vss  {0.15f*cap_scale*wire_scale}
Cword2_ydown   word2_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword2_zdown   word2_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword2_z       word2_z      vss  {0.15f*cap_scale*wire_scale}
Cword2         word2        vss  {0.15f*cap_scale*wire_scale}
Cword1_up      word1_up     vss  {0.15f*cap_scale*wire_scale}
Cword1_x       word1_x      vss  {0.15f*cap_scale*wire_scale}
Cword1_y       word1_y      vss  {0.15f*cap_scale*wire_scale}
Cword1_ydown   word1_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword1_zdown   word1_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword1_z       word1_z      vss  {0.15f*cap_scale*wire_scale}
Cword1         word1        vss  {0.15f*cap_scale*wire_scale}
Cword0_up      word0_up     vss  {0.15f*cap_scale*wire_scale}
Cword0_x       word0_x      vss  {0.15f*cap_scale*wire_scale}
Cword0_y       word0_y      vss  {0.15f*cap_scale*wire_scale}
Cword0_ydown   word0_ydown  vss  {0.15f*cap_scale*wire_scale}
Cword0_zdown   word0_zdown  vss  {0.15f*cap_scale*wire_scale}
Cword0_z       word0_z      vss  {0.15f*cap_scale*wire_scale}
Cword0         word0        vss  {0.15f*cap_scale*wire_scale}

.ends decision_shift
