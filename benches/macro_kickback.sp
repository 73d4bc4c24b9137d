* ingtot comparator kick-back on tia_out on the drawn macro
* tia_out with the comparator firing at half the mismatch-free amplitude, against the same pulse
* with the comparator idle. The extracted macro carries every coupling of its top-level wires.

.include macro.inc
.include threshold.inc
.include kickback_run.inc
