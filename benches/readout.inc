* Readout in two passes: mismatch-free threshold, then the sample at it

.include channel.inc
.include threshold.inc
.include readout_run.inc
