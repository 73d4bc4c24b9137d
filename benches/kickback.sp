* ingtot comparator kick-back on tia_out
* tia_out with the comparator firing at half the mismatch-free amplitude, against the same pulse
* with the comparator idle.

.include channel.inc
.include threshold.inc

.control
* Comparator idle, from the threshold pass
wrdata idle.txt v(tia_out) v(tot_out)

* Comparator firing, at the threshold that threshold.inc set
reset
tran 0.05n 400n
wrdata firing.txt v(tia_out) v(tot_out)
.endc
