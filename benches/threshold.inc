* Mismatch-free threshold with the comparator idle

.control
set wr_singlescale
set wr_vecnames

* End the pass at 400 ns unless the deck sets threshold_end
if $?threshold_end = 0
  set threshold_end = 400n
end

* Baseline and amplitude, threshold held at vdd
alterparam mismatch_factor=0
alterparam vth_idle=1
reset
tran 0.05n $threshold_end
meas tran base_nominal avg v(tia_out) from=40n to=95n
meas tran top_nominal max v(tia_out) from=100n to=$threshold_end
let amplitude = top_nominal - base_nominal
let threshold = base_nominal + amplitude/2
print threshold
print base_nominal amplitude threshold > threshold.txt
set base_value = $&base_nominal
set amplitude_value = $&amplitude

* Threshold at half the amplitude above the baseline, comparator live
alterparam mismatch_factor=1
alterparam vth_idle=0
alterparam vth_level=$&threshold
.endc
