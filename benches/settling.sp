* ingtot settling after power-up and after test_en and pz_en change

.include channel.inc
.param npe_a=0 supply_start=0 supply_ramp=10u
.csparam vdd_level={vdd}

* Reference nodes at t = 0: the supply's zero state, as the start-up bench sets it
.ic v(xdut.xbias.vn)=0 v(xdut.xbias.vp)=0 v(xdut.xbias.start)=0

* No light: the comparator stays below the fixture's threshold, as below half the amplitude.

.control
set wr_singlescale
set wr_vecnames

* Logic pins follow the supply ramp; test_en up at 100 us and down at 150 us, pz_en down at
* 200 us and up at 250 us, each edge 10 ns
let high = vdd_level
alter @vtesten[pwl] = [ 0 0 100u 0 100.01u $&high 150u $&high 150.01u 0 ]
alter @vpz[pwl] = [ 0 0 10u $&high 200u $&high 200.01u 0 250u 0 250.01u $&high ]
tran 10n 300u 0 100n uic
wrdata settling.txt v(tia_out) v(in) v(vref) v(test_en) v(pz_en)
.endc
