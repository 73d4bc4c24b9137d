* ingtot readout at half the photoelectron amplitude on the drawn macro

.include macro.inc
.include threshold.inc
.include readout_run.inc
