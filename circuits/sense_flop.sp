* ------------------------------------------------------------------------------
* sense_flop.sp   StrongARM sense amplifier with NAND SR latch
* ------------------------------------------------------------------------------

.subckt sense_flop clk d db en q qb vdd vss

* tail and enable
Ntail         tail         clk          foot         vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: shortens the aperture
Ntail2        tail         clk          foot         vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: second instance, halves its offset variance
Nenable       foot         en           vss          vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: matches the tail above it

* input pair
Ninput        left         d            tail         vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: gain over the aperture
Ninput2       left         d            tail         vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: second instance, halves its offset variance
Ninputb       right        db           tail         vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: mirror of Ninput
Ninputb2      right        db           tail         vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: mirror of Ninput2

* bridge
Nbridge       left         vdd          right        vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: path to ground for the side whose input falls

* regenerative pair
Nregl         outl         outr         left         vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: regeneration into the latch
Nregl2        outl         outr         left         vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: second instance, halves its offset variance
Nregr         outr         outl         right        vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: mirror of Nregl
Nregr2        outr         outl         right        vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: mirror of Nregl2
Npregl        outl         outr         vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: restores the losing side
Npregr        outr         outl         vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: mirror of Npregl

* precharge
Nprel         outl         clk          vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: half a period to precharge
Nprer         outr         clk          vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Nprel
Nprsl         left         clk          vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: clears the last decision
Nprsr         right        clk          vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Nprsl

* set-reset latch
* outl and outr drive the grounded device of each stack. On the upper device
* their load would follow the latch state and give the detector hysteresis.
Nseta         setmid       outl         vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: stacked NAND2 pull-down
Nsetb         q            qb           setmid       vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: as Nseta
Npseta        q            outl         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: sets q
Npsetb        q            qb           vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: latch feedback
Nresa         resmid       outr         vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: mirror of Nseta
Nresb         qb           q            resmid       vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: mirror of Nsetb
Npresa        qb           outr         vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Npseta
Npresb        qb           q            vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Npsetb

* wire loads
Ctail          tail         vss  {0.15f*cap_scale*wire_scale}
Cfoot          foot         vss  {0.15f*cap_scale*wire_scale}
Cleft          left         vss  {0.15f*cap_scale*wire_scale}
Cright         right        vss  {0.15f*cap_scale*wire_scale}
Coutl          outl         vss  {0.15f*cap_scale*wire_scale}
Coutr          outr         vss  {0.15f*cap_scale*wire_scale}
Csetmid        setmid       vss  {0.15f*cap_scale*wire_scale}
Cresmid        resmid       vss  {0.15f*cap_scale*wire_scale}
Cq             q            vss  {0.15f*cap_scale*wire_scale}
Cqb            qb           vss  {0.15f*cap_scale*wire_scale}

.ends sense_flop
