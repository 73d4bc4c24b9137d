* ingtot pixel sum, one photoelectron

.include pixel.inc

.control
set wr_singlescale
set wr_vecnames
reset
tran 0.05n 500n
wrdata sum_1.txt v(out_hi) v(out_lo) i(vmeter_hi) i(vmeter_lo)
.endc
