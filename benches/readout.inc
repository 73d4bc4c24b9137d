* Readout in two passes: mismatch-free threshold, then the sample at it

.include channel.inc
.param npe_a=1 t_a=100n npe_b=0.3 t_b=600n

.control
set wr_singlescale
set wr_vecnames

* Mismatch-free baseline and amplitude
alterparam mismatch_factor=0
reset
tran 0.05n 1u
meas tran base_nominal avg v(tia_out) from=40n to=95n
meas tran top_nominal max v(tia_out) from=100n to=400n
let threshold = base_nominal + (top_nominal - base_nominal)/2
print threshold

* Same sample at that threshold
alterparam mismatch_factor=1
alterparam vth_level=$&threshold
reset
tran 0.05n 1u
meas tran base_sample avg v(tia_out) from=40n to=95n
meas tran vth_applied avg v(vth) from=40n to=95n
wrdata readout.txt v(tot_out) v(tia_out)
.endc
