* ingtot single photoelectron pulse on the drawn macro
* The comparator fires at half the mismatch-free amplitude above the baseline, as the macro is used.
* The extracted macro carries its own top-level wires.

.include macro.inc
.include threshold.inc
.include pulse_run.inc
