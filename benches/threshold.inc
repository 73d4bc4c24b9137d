* Threshold at half the photoelectron amplitude above the baseline, as the readout finds it

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 400n
meas tran base_nominal avg v(tia_out) from=40n to=95n
meas tran top_nominal max v(tia_out) from=100n to=400n
let amplitude = top_nominal - base_nominal
let threshold = base_nominal + amplitude/2
print base_nominal amplitude threshold > threshold.txt
set base_value = $&base_nominal
set amplitude_value = $&amplitude
alterparam vth_level=$&threshold
.endc
