* ingtot channel

.subckt ingtot in vref vth test_in test_en pz_en tia_out tot_out vdd vss

* Front end and copy
xfront in vref n ib_cc ib_ota vdd vss fe_core

* Shaping and gain
xshaper n x vcm pz_en vdd vss pz_filter
xamplifier x tia_out vcm ib_tia vdd vss tia

* Discriminator
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator

* Bias and test charge
xbias ib_cc ib_ota ib_tia ib_disc vcm vdd vss bias_gen
xinject test_in test_en in vdd vss test_inject

* Wire loads between blocks (estimates)
cwire_n n vss 20f
cwire_x x vss 10f
cwire_vcm vcm vss 30f
cwire_out tia_out vss 20f
cwire_in in vss 50f

.ends ingtot
