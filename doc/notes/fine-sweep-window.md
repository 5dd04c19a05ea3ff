# Code sweep read edges that were still inside the line

The first code sweep held each code for three cycles and read the edges launched in the second cycle of each window. At ss the line and tile buffer take up to 2.2 periods, so those edges were still inside the line when the next window's codes reached the banks. The delay then depended on the next code as well, and the steps at high codes alternated between about -2 and +3.7 ps with the parity of the code. The first window also read the first edges after the idle start, which came out about 0.3 ps fast and made the 0/1 step look small.

The sweep now starts with four cycles at code 0, changes the codes 60 ps into a window, just after the clock rises, and reads the falling input edge of that same cycle and the rising edge of the next. The latches pass both changes before those edges enter the line, and both edges reach the tile before the next window's change. The code-step testbench holds each code for six cycles and leaves out every edge that is still inside the line at the next change.
