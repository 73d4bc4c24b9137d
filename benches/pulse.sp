* ingtot single photoelectron pulse
* The comparator fires at half the mismatch-free amplitude above the baseline, as the macro is used,
* so the pulse carries whatever the comparator kicks back.

.include channel.inc
.include threshold.inc
.include pulse_run.inc
