# Model line table not steady at ss

At ss the varactor fine line settles slowly after power-up. Its open-loop delays still moved by 0.3 to 0.7 ps a cycle at the end of an eight-cycle run, so one point spread 1.02 ps over its last three cycles and the table failed its steadiness check. The model bench now runs ten cycles a point.
