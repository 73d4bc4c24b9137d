* ingtot start-up from the supply and from the dead state

.include channel.inc
.param npe_a=0 supply_start=0 supply_ramp=10u

* Reference nodes at t = 0
* With the supply at 0 these are its zero state; with dead_vp = vdd the reference starts dead
* while the supply is already up.
.ic v(xdut.xbias.vn)=0 v(xdut.xbias.vp)={dead_vp} v(xdut.xbias.start)=0

.control
set wr_singlescale
set wr_vecnames

* Fast ramp, 10 us
tran 20n 40u uic
wrdata startup_fast_ramp.txt v(in) v(vref) i(vsupply)

* Slow ramp, 10 ms
alterparam supply_ramp=10m
reset
tran 2u 12m uic
wrdata startup_slow_ramp.txt v(in) v(vref) i(vsupply)
meas tran vdd_value find v(vdd) at=11m

* Settled supply, dead reference
alterparam supply_start=1
alterparam supply_ramp=1n
alterparam dead_vp=$&vdd_value
reset
tran 20n 40u uic
wrdata startup_release.txt v(in) v(vref) i(vsupply)
.endc
