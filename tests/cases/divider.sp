divider reader test
* ------------------------------------------------------------------------------
* divider.sp   pulse into a resistive divider for reader tests
* ------------------------------------------------------------------------------

v1 a 0 pulse(0 0.7 10p 20p 30p 70p 200p)
r1 a b 1k
r2 b 0 1k

.control
set filetype=binary
tran 5p 400p
write divider_tran.bin v(a) v(b)
set wr_vecnames
wrdata divider.txt v(a) v(b)
set wr_singlescale
wrdata divider_single.txt v(a) v(b)
.endc

.end
