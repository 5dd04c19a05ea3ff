# Fine line DAC settled too slowly

The first code DAC mirrored every leg from one reference at 1 LSB per fin, which put each leg at about 0.03 uA per fin and gave 317 fins on the bias node. After a code step the leg drains and the bias node took 1 to 2 ns to settle, and the tile edge was 6 ps off in the first cycle after a step from 63 to 64 at tt. The DAC was split so that bits 3 to 6 and the base current run from a second reference at 8 LSB per fin. The fin count fell to under 60 per code, and a step now settles within one reference cycle at every corner.
