* ingtot pixel sum, a disabled channel's share

.include pixel.inc

.control
set wr_singlescale
set wr_vecnames
alterparam npe_a=20
alterparam sum_on=0
reset
tran 0.05n 500n
wrdata disabled.txt v(out_hi) v(out_lo) i(vmeter_hi) i(vmeter_lo)
.endc
