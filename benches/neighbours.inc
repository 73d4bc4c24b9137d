* fe_core wired to its neighbours
* Cells come from the including deck.

* Front-end core, loops closed
xfront in vref core_n ib_cc ib_ota booster_gate booster_gate follower follower sum_hi sum_lo sum_en vdd vss fe_core

* Copy current sensor
vcopy core_n n dc 0

* Neighbours as in the macro
xshaper n x vcm pz_en vdd vss pz_filter
xamplifier x tia_out tia_out vcm ib_tia vdd vss tia
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen

* Wire loads as in the macro
.include wires.inc
