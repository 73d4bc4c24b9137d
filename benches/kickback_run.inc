* Comparator idle against firing, at the threshold set by threshold.inc

.control
* Comparator idle, from the threshold pass
wrdata idle.txt v(tia_out) v(tot_out)

* Comparator firing, at the threshold that threshold.inc set
reset
tran 0.05n 400n
wrdata firing.txt v(tia_out) v(tot_out)
.endc
