* ingtot single photoelectron pulse
* The comparator fires at half the mismatch-free amplitude above the baseline, as the macro is used,
* so the pulse carries whatever the comparator kicks back.

.include channel.inc
.include threshold.inc

.control
reset
tran 0.05n 400n
wrdata pulse.txt v(tia_out) v(tot_out)
.endc
