* Model bench: vcm reference block run
* The model bench puts the corner's header and the cell netlists ahead of this deck.

* Supply and the reference, with the macro's wire load
vsupply vdd 0 {vdd}
vground vss 0 0
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen
.include wire_values.inc
cwire_vcm vcm vss {wire_vcm}

* Test current drawn from vcm, as the canceller draws it
iload vcm 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let zout = -v(vcm)
wrdata vcm.txt zout

* Level, unloaded first
dc iload 0 1u 1u
wrdata vcm_level.txt v(vcm)
.endc
