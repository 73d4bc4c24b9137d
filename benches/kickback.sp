* ingtot comparator kick-back on tia_out
* tia_out with the comparator firing at half the mismatch-free amplitude, against the same pulse
* with the comparator idle.

.include channel.inc
.include threshold.inc
.include kickback_run.inc
