* Model bench: canceller block run
* The model bench puts the corner's header and the cell netlists ahead of this deck.

* Supply, enable and the vcm reference
vsupply vdd 0 {vdd}
vground vss 0 0
vpz pz_en 0 {vdd}
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen

* Canceller from a current drive into a held amplifier input
idrive vcm n dc 0 ac 1
xshaper n x vcm pz_en vdd vss pz_filter
vhold x vcm dc 0

* Wire loads as in the macro
.include wire_values.inc
cwire_n n vss {wire_n}
cwire_x x vss {wire_x}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let out_i = i(vhold)
wrdata canceller.txt out_i v(n)
.endc
