* ingtot injected against sensor charge

.include channel.inc
.param npe_a=1 t_a=100n npe_b=0

.control
set wr_singlescale
set wr_vecnames

* Threshold at half the sensor photoelectron, comparator idle
alterparam vth_idle=1
reset
tran 0.05n 400n
meas tran base_sensor avg v(tia_out) from=40n to=95n
meas tran top_sensor max v(tia_out) from=100n to=400n
let threshold = base_sensor + (top_sensor - base_sensor)/2
print threshold

* Ten photoelectrons from the sensor
alterparam vth_idle=0
alterparam vth_level=$&threshold
alterparam npe_a=10
reset
tran 0.05n 600n
wrdata sensor.txt v(tot_out) v(tia_out)

* Ten photoelectrons injected
alterparam npe_a=0
alterparam test_on=1
alterparam test_step=0.5
reset
tran 0.05n 600n
wrdata injected.txt v(tot_out) v(tia_out)
.endc
