* Single photoelectron pulse at the threshold set by threshold.inc

.control
reset
tran 0.05n 400n
wrdata pulse.txt v(tia_out) v(tot_out)
.endc
