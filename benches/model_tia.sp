* Model bench: transimpedance block run
* The model bench puts the corner's header and the cell netlists ahead of this deck.

* Supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
vvth vth 0 {vdd}
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen

* Amplifier alone with the comparator as its load; the monitor load belongs to the bench
ipull x 0 dc 0 ac 1
ipush 0 tia_out dc 0 ac 0
xamplifier x tia_out tia_out vcm ib_tia vdd vss tia
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator

* Wire loads as in the macro
.include wire_values.inc
cwire_x x vss {wire_x}
cwire_vcm vcm vss {wire_vcm}
cwire_out tia_out vss {wire_out}

.control
set wr_singlescale
set wr_vecnames

* Current drawn from the input, then pushed into the output
ac dec 20 1k 1g
let error_v = v(x) - v(vcm)
wrdata tia_input.txt v(tia_out) v(x) error_v
alter ipull acmag=0
alter ipush acmag=1
ac dec 20 1k 1g
let error_v = v(x) - v(vcm)
wrdata tia_output.txt v(tia_out) v(x) error_v

* Rail
dc ipull 0 100u 0.5u
wrdata tia_dc.txt v(tia_out)
.endc
