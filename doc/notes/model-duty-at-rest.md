# Model bench stopped where its duty row should fail

A copy of the project with a slip in the detector clocks (the tile inverter on the sense node at 10 fins against the 6 of its mirror) moved the fall detector's threshold by about 3 ps. The model bench then stopped with "55 % duty measured in 4 of 6 cases" instead of failing duty_55. Its lock measure asks that the rising skew stay within 4 ps and the duty within 1.5 points to the end of a segment, and the duty figure was taken only from segments that met it, so a duty error beyond 1.5 points could never be printed: it always left the segment without a figure.

Fix: a segment in which lock is set and the rising skew has settled for a whole window, but the duty does not stay within its band, is a loop at rest. Its duty error over the window is the duty figure, and lock by the row's definition is not reached there: the lock row of a reset segment is left unprinted with a note, which sign-off fails as not measured, and a reload segment counts past the relock limit as before. A segment whose skew has not settled still stops the bench. Segments that settle give the same figures as before. With the fix the slipped copy gives duty_55 = -1.93 points at tt (model bench, signoff sim of 2026-12-23), and the slip is the planted fault circuit_detector_sense_fins.
