* ------------------------------------------------------------------------------
* detector_clocks.sp   matched sampling clock and tile sense pairs
* ------------------------------------------------------------------------------

.subckt detector_clocks ref tile clk_rise clk_fall sense sense_b vdd vss

* In each pair a pass gate stands in for an inverter, so the true and complement
* branches have equal delay. The tile pair has one more stage than the reference
* pair, which delays the sense crossing by the sense amplifier aperture, and the
* odd branch of the tile pair gives sense_b.

* Each device instance draws its own threshold offset, so the devices that
* carry most of the offset variance are built as parallel instances. Gate loads
* on the tile pair's stages set its delay to the sense crossing, which brings
* both thresholds near zero at ss.

* reference pair
Nnrefinv      ref_inv      ref          vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: light load on the ref node
Nnrefinv2     ref_inv      ref          vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: second instance, halves the rise offset variance of Nnrefinv
Nprefinv      ref_inv      ref          vdd          vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: as Nnrefinv
Nnrefpass     ref_pass     vdd          ref          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: delay equal to Nnrefinv
Nnrefpass2    ref_pass     vdd          ref          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: second instance, halves the fall offset variance of Nnrefpass
Nprefpass     ref_pass     vss          ref          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: delay equal to Nprefinv
Nnreftrue     clk_rise     ref_inv      vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: drives the sense amplifier load
Npreftrue     clk_rise     ref_inv      vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: as Nnreftrue
Npreftrue2    clk_rise     ref_inv      vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: second instance, halves the rise offset variance of Npreftrue
Nnrefcomp     clk_fall     ref_pass     vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: mirror of Nnreftrue
Nprefcomp     clk_fall     ref_pass     vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: mirror of Npreftrue
Nprefcomp2    clk_fall     ref_pass     vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: second instance, halves the fall offset variance of Nprefcomp
Nnrefkeept    clk_rise     clk_fall     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Nprefkeept    clk_rise     clk_fall     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Nnrefkeepc    clk_fall     clk_rise     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Nprefkeepc    clk_fall     clk_rise     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling

* tile pair
Nntileinv     tile_inv     tile         vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: light load on the tile node
Nntileinv2    tile_inv     tile         vss          vss  nmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: second instance, halves the rise offset variance of Nntileinv
Nptileinv     tile_inv     tile         vdd          vdd  pmos_lvt  nfin=3  asej={3*sd_area} adej={3*sd_area} psej={3*sd_perim} pdej={3*sd_perim}   $ 3 fins: sets the rise detector offset
Nntilepass    tile_pass    vdd          tile         vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: delay equal to Nntileinv
Nptilepass    tile_pass    vss          tile         vdd  pmos_lvt  nfin=2  asej={2*sd_area} adej={2*sd_area} psej={2*sd_perim} pdej={2*sd_perim}   $ 2 fins: sets the fall detector offset
Nntilebuf     tile_buf     tile_inv     vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: aperture delay stage
Nptilebuf     tile_buf     tile_inv     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: as Nntilebuf
Nptilebuf2    tile_buf     tile_inv     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the rise offset variance of Nptilebuf
Nptilebuf3    tile_buf     tile_inv     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the rise offset variance of Nptilebuf
Nptilebuf4    tile_buf     tile_inv     vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the rise offset variance of Nptilebuf
Nntilepassb   tile_pass_b  tile_pass    vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Nntilebuf
Nptilepassb   tile_pass_b  tile_pass    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: mirror of Nptilebuf
Nnsenseb      sense_b      tile_buf     vss          vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: sharp edges at four inputs
Npsenseb      sense_b      tile_buf     vdd          vdd  pmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: as Nnsenseb
Nnsense       sense        tile_pass_b  vss          vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: mirror of Nnsenseb
Npsense       sense        tile_pass_b  vdd          vdd  pmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: mirror of Npsenseb
Nnsensekeep   sense        sense_b      vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Npsensekeep   sense        sense_b      vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Nnsensebkeep  sense_b      sense        vss          vss  nmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling
Npsensebkeep  sense_b      sense        vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: weak cross-coupling

* sense branch instances and aperture loads
Nptilepassb2  tile_pass_b  tile_pass    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the fall offset variance of Nptilepassb
Nptilepassb3  tile_pass_b  tile_pass    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the fall offset variance of Nptilepassb
Nptilepassb4  tile_pass_b  tile_pass    vdd          vdd  pmos_lvt  nfin=1  asej={1*sd_area} adej={1*sd_area} psej={1*sd_perim} pdej={1*sd_perim}   $ 1 fin: four instances quarter the fall offset variance of Nptilepassb
Nnsenseb2     sense_b      tile_buf     vss          vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: second instance, halves the rise offset variance of Nnsenseb
Nnsense2      sense        tile_pass_b  vss          vss  nmos_lvt  nfin=6  asej={6*sd_area} adej={6*sd_area} psej={6*sd_perim} pdej={6*sd_perim}   $ 6 fins: second instance, halves the fall offset variance of Nnsense
Nninvload     vss          tile_inv     vss          vss  nmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: gate load, holds the rise threshold with Nntileinv2
Npinvload     vdd          tile_inv     vdd          vdd  pmos_lvt  nfin=4  asej={4*sd_area} adej={4*sd_area} psej={4*sd_perim} pdej={4*sd_perim}   $ 4 fins: as Nninvload
Nnbufload     vss          tile_buf     vss          vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: gate load, sets the rise sense crossing with four pull-ups
Npbufload     vdd          tile_buf     vdd          vdd  pmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: as Nnbufload
Nnpassbload   vss          tile_pass_b  vss          vss  nmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: mirror of Nnbufload
Nppassbload   vdd          tile_pass_b  vdd          vdd  pmos_lvt  nfin=8  asej={8*sd_area} adej={8*sd_area} psej={8*sd_perim} pdej={8*sd_perim}   $ 8 fins: mirror of Npbufload

* wire loads
Cref_inv       ref_inv      vss  {0.15f*cap_scale*wire_scale}
Cref_pass      ref_pass     vss  {0.15f*cap_scale*wire_scale}
Cclk_rise      clk_rise     vss  {0.15f*cap_scale*wire_scale}
Cclk_fall      clk_fall     vss  {0.15f*cap_scale*wire_scale}
Ctile_inv      tile_inv     vss  {0.15f*cap_scale*wire_scale}
Ctile_pass     tile_pass    vss  {0.15f*cap_scale*wire_scale}
Ctile_buf      tile_buf     vss  {0.15f*cap_scale*wire_scale}
Ctile_pass_b   tile_pass_b  vss  {0.15f*cap_scale*wire_scale}
Csense         sense        vss  {0.15f*cap_scale*wire_scale}
Csense_b       sense_b      vss  {0.15f*cap_scale*wire_scale}

.ends detector_clocks
