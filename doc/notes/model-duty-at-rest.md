# Model bench stopped where its duty row should fail

A copy of the project with a slip in the detector clocks (the tile inverter on the sense node at 10 fins against the 6 of its mirror) moved the fall detector's threshold by about 3 ps. The model bench then stopped with "55 % duty measured in 4 of 6 cases" instead of failing duty_55. Its lock measure asks that the rising skew stay within 4 ps and the duty within 1.5 points to the end of a segment, and the duty figure was taken only from segments that met it, so a duty error beyond 1.5 points could never be printed: it always left the segment without a figure.

Fix: a segment that ends with lock set for at least a whole 64-cycle window, but whose rising skew or duty does not stay within its band, is a loop at rest. Its window's duty error is the duty figure, and lock by the row's definition is not reached there: the lock row of a reset segment is left unprinted with a note, which sign-off fails as not measured, and a reload segment counts past the relock limit as before. A segment that ends without a window of lock still stops the bench. Segments that settle give the same figures as before. A first version asked for the skew to settle too; at ss the slipped copy's rising skew then wandered past -4 ps in a first visit at 5.0 GHz, and the bench still stopped there.
