* ingtot supply rejection at tia_out

.include channel.inc

* Idle channel: the comparator stays below the fixture's threshold, as below half the amplitude.

* Unit AC on the supply
.control
set wr_singlescale
set wr_vecnames
alter @vsupply[acmag] = 1
ac dec 20 100 100meg
let rejection = -db(v(tia_out)/v(vdd))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_10meg_db find rejection at=10meg
wrdata psrr.txt rejection
.endc
