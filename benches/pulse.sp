* ingtot single photoelectron pulse

.include channel.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 400n
wrdata pulse.txt v(tia_out)
.endc
