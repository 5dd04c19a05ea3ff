* ------------------------------------------------------------------------------
* detector_clocks.sp   matched sampling clocks and tile sense pair
* ------------------------------------------------------------------------------

.subckt detector_clocks ref tile clk_rise clk_fall sense sense_b vdd vss

* ref and tile enter identical, equally loaded first stages. Each first stage has
* an armed pair in parallel, enabled by a delayed copy of its output, that adds
* pull-down only ahead of a rising input and pull-up only ahead of a falling one.
* That moves the switching point towards the start of each edge and cancels most
* of the delay that a slower tile edge would add. The tile path has one more
* stage and lighter stages after the split, which delay the sense crossing by
* the sense amplifier aperture. The odd branch of the tile pair gives sense_b.

* reference first stage and its arm
Nnrefin       ref_b        ref          vss          vss  nmos_slvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins slvt: brief time below threshold
Nprefin       ref_b        ref          vdd          vdd  pmos_slvt  nfin=5  asej={5*sd_area} adej={5*sd_area} psej={5*sd_perim} pdej={5*sd_perim}   $ 5 fins slvt: switching point at mid-rail
Nnrefarma     ref_b        ref          ref_armn     vss  nmos_slvt  nfin=16  asej={16*sd_area} adej={16*sd_area} psej={16*sd_perim} pdej={16*sd_perim}   $ 16 fins: pull-down armed ahead of a rising input
Nnrefarmb     ref_armn     ref_arm      vss          vss  nmos_slvt  nfin=16  asej={16*sd_area} adej={16*sd_area} psej={16*sd_perim} pdej={16*sd_perim}   $ as Nnrefarma
Nprefarma     ref_b        ref          ref_armp     vdd  pmos_slvt  nfin=20  asej={20*sd_area} adej={20*sd_area} psej={20*sd_perim} pdej={20*sd_perim}   $ 20 fins: pull-up armed ahead of a falling input
Nprefarmb     ref_armp     ref_arm      vdd          vdd  pmos_slvt  nfin=20  asej={20*sd_area} adej={20*sd_area} psej={20*sd_perim} pdej={20*sd_perim}   $ as Nprefarma
Nnrefarm      ref_arm      ref_sharp    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: arm timing is not critical
Nprefarm      ref_arm      ref_sharp    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* reference split into true and complement
Nnrefsharp    ref_sharp    ref_b        vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nprefsharp    ref_sharp    ref_b        vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnrefinv      ref_inv      ref_sharp    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nprefinv      ref_inv      ref_sharp    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nnrefpass     ref_pass     vdd          ref_sharp    vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nprefpass     ref_pass     vss          ref_sharp    vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* tile first stage and its arm, identical to the reference
Nntilein      tile_b       tile         vss          vss  nmos_slvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ as Nnrefin
Nptilein      tile_b       tile         vdd          vdd  pmos_slvt  nfin=5  asej={5*sd_area} adej={5*sd_area} psej={5*sd_perim} pdej={5*sd_perim}   $ as Nprefin
Nntilearma    tile_b       tile         tile_armn    vss  nmos_slvt  nfin=16  asej={16*sd_area} adej={16*sd_area} psej={16*sd_perim} pdej={16*sd_perim}   $ as Nnrefarma
Nntilearmb    tile_armn    tile_arm     vss          vss  nmos_slvt  nfin=16  asej={16*sd_area} adej={16*sd_area} psej={16*sd_perim} pdej={16*sd_perim}   $ as Nntilearma
Nptilearma    tile_b       tile         tile_armp    vdd  pmos_slvt  nfin=20  asej={20*sd_area} adej={20*sd_area} psej={20*sd_perim} pdej={20*sd_perim}   $ as Nprefarma
Nptilearmb    tile_armp    tile_arm     vdd          vdd  pmos_slvt  nfin=20  asej={20*sd_area} adej={20*sd_area} psej={20*sd_perim} pdej={20*sd_perim}   $ as Nptilearma
Nntilearm     tile_arm     tile_sharp   vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ as Nnrefarm
Nptilearm     tile_arm     tile_sharp   vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}

* tile split into true and complement
Nntilesharp   tile_sharp   tile_b       vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nptilesharp   tile_sharp   tile_b       vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}
Nntileinv     tile_inv     tile_sharp   vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: delays sense_b by part of the aperture
Nptileinv     tile_inv     tile_sharp   vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ as Nntileinv
Nntilepass    tile_pass    vdd          tile_sharp   vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nptilepass    tile_pass    vss          tile_sharp   vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* sampling clock drivers
Nnreftrue     clk_rise     ref_inv      vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: sense amplifier clock load
Npreftrue     clk_rise     ref_inv      vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ as Nnreftrue
Nnrefcomp     clk_fall     ref_pass     vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ mirror of Nnreftrue
Nprefcomp     clk_fall     ref_pass     vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ as Nnrefcomp
Nnrefkeepa    clk_rise     clk_fall     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nprefkeepa    clk_rise     clk_fall     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnrefkeepb    clk_fall     clk_rise     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nprefkeepb    clk_fall     clk_rise     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* tile pair
Nntiletrue    tile_true    tile_inv     vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: delays the sense pair by part of the aperture
Nptiletrue    tile_true    tile_inv     vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ as Nntiletrue
Nntilecomp    tile_comp    tile_pass    vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ mirror of Nntiletrue
Nptilecomp    tile_comp    tile_pass    vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ as Nntilecomp
Nntilekeepa   tile_true    tile_comp    vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nptilekeepa   tile_true    tile_comp    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nntilekeepb   tile_comp    tile_true    vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nptilekeepb   tile_comp    tile_true    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* sense drivers, behind the aperture delay
Nnsense       sense        tile_comp    vss          vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: sets the threshold with the aperture
Npsense       sense        tile_comp    vdd          vdd  pmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ as Nnsense
Nnsenseb      sense_b      tile_true    vss          vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ mirror of Nnsense
Npsenseb      sense_b      tile_true    vdd          vdd  pmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ as Nnsenseb
Nnsensekeepa  sense        sense_b      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npsensekeepa  sense        sense_b      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Nnsensekeepb  sense_b      sense        vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}
Npsensekeepb  sense_b      sense        vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}

* wire loads
Cref_arm       ref_arm      vss  {0.15f*cap_scale*wire_scale}
Cref_b         ref_b        vss  {0.15f*cap_scale*wire_scale}
Cref_sharp     ref_sharp    vss  {0.15f*cap_scale*wire_scale}
Cref_inv       ref_inv      vss  {0.15f*cap_scale*wire_scale}
Cref_pass      ref_pass     vss  {0.15f*cap_scale*wire_scale}
Ctile_arm      tile_arm     vss  {0.15f*cap_scale*wire_scale}
Ctile_b        tile_b       vss  {0.15f*cap_scale*wire_scale}
Ctile_sharp    tile_sharp   vss  {0.15f*cap_scale*wire_scale}
Ctile_inv      tile_inv     vss  {0.15f*cap_scale*wire_scale}
Ctile_pass     tile_pass    vss  {0.15f*cap_scale*wire_scale}
Cclk_rise      clk_rise     vss  {0.15f*cap_scale*wire_scale}
Cclk_fall      clk_fall     vss  {0.15f*cap_scale*wire_scale}
Ctile_true     tile_true    vss  {0.15f*cap_scale*wire_scale}
Ctile_comp     tile_comp    vss  {0.15f*cap_scale*wire_scale}
Csense         sense        vss  {0.15f*cap_scale*wire_scale}
Csense_b       sense_b      vss  {0.15f*cap_scale*wire_scale}

.ends detector_clocks
