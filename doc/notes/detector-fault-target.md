# Detector fault no longer moved duty_55 past its band

The planted fault circuit_detector_sense_fins (10 fins on the tile inverter of the sense node against the 6 of its mirror) was aimed at duty_55 and had failed it at tt and ff with -1.93 and -1.51 points. Once the model's detectors sampled the tile in continuous time (design note on the model detectors), the same fault gave -1.37, -1.25 and -1.34 points at tt, ss and ff, inside the 1.5-point band (model bench on a patched copy, signoff sim runs of 2026-12-24). The earlier figures carried up to a time step of detector error on top of the fault's own 3.0 ps at tt. A larger slip (14 or 16 fins) moved the threshold out of the range that the detector run slides over, so the model bench stopped, which is no catch.

Under the fault the duty rests about 1.2 to 1.3 points low at 5.0 GHz with a 55 % input, and single cycles leave the band, so the loop never stays within its bands after the lock from reset at 5.0 GHz, and lock_time_5g0 gives no figure at any corner. The fault is now aimed at lock_time_5g0, the model row that it breaks at every corner. The slip itself is unchanged.

With the parallel instances of the detector redesign (design note on the detector's parallel instances), the same 10-fin slip moves the fall offset at ss only from a mean of +0.42 to -0.67 ps, and fall_offset stays met with 2.80 ps (mismatch bench on a patched copy, signoff sim run of 2026-12-24), so the slip no longer shows on the shortest bench. Whether it still breaks lock_time_5g0 was not run. The planted detector fault is now circuit_detector_pull_up_instance, which leaves out one of the four parallel pull-ups of the tile pass branch's middle stage, and it is aimed at fall_offset on the mismatch bench, which takes about 3 CPU-minutes a corner against the model bench's 15. Under it fall_offset misses at ss with 4.34 against 3 ps.
