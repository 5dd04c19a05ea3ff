# Preset after a frequency step was thrown away

The controller took a new dvfs_point only in its wait state or on a reload. A code preset written right after a freeze release blocks that reload, so the point change stayed pending. At the next cycle without a preset write, the pending change started a reload of the new point's entry, which was empty, and the search that followed discarded the preset. An Icarus run with the model's preset timing landed the codes at controller edge 146 and restarted the search at edge 147.

A preset now takes the present point as a reload would. The logic bench case preset_after_dvfs_step locks at one point, steps to 4.0 GHz at another under freeze, presets right after the release and checks that the sequencer stays in tracking with tile_hold low and that the loop locks at the preset codes. Run on the old controller, the case fails with the search restarted at coarse 4 from a preset at coarse 6.
