* ------------------------------------------------------------------------------
* junction.inc   source and drain junction geometry per fin
* ------------------------------------------------------------------------------
* The ASAP7 cards have an empty junction section and BSIM-CMG takes no junction
* area from nfin, so every device line gives asej, adej, psej and pdej as nfin
* times these figures. Area is one fin pitch (27 nm) by the 34 nm between gates
* at the 54 nm poly pitch; perimeter is that length plus one fin pitch.

.param sd_area  = 9.18e-16
.param sd_perim = 6.1e-8
