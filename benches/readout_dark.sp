* ingtot readout under dark current

.include channel.inc
.param npe_a=1 t_a=100n npe_b=0.3 t_b=600n idark=100u

.control
set wr_singlescale
set wr_vecnames

* Baseline without dark current, comparator idle
alterparam vth_idle=1
alterparam idark=0
reset
tran 0.1n 90n
meas tran base_dark_free avg v(tia_out) from=40n to=90n
set dark_free = $&base_dark_free

* Baseline, anode and amplitude under dark current
alterparam idark=100u
reset
tran 0.05n 1u
meas tran base_nominal avg v(tia_out) from=40n to=95n
meas tran top_nominal max v(tia_out) from=100n to=400n
meas tran anode avg v(in) from=40n to=95n
meas tran reference avg v(vref) from=40n to=95n
let threshold = base_nominal + (top_nominal - base_nominal)/2
let anode_error_mv = 1000*abs(anode - reference)
let baseline_shift_mv_per_ua = 1000*(base_nominal - $dark_free)/100
print threshold anode_error_mv baseline_shift_mv_per_ua

* Readout at that threshold
alterparam vth_idle=0
alterparam vth_level=$&threshold
reset
tran 0.05n 1u
wrdata readout.txt v(tot_out) v(tia_out)
.endc
