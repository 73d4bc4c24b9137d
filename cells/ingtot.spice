* ingtot channel

* Channel with its four loops open
* Each loop-break pair (drive and gate, fo and fo_rg, amp_out and tia_out, vcm_drive and
* vcm_gate) is brought out, so that the loop benches probe the channel that the macro uses. The
* top-level nets n, x and vcm are brought out too, so that a bench can load them with the
* capacitance of the drawn wires, which no schematic that LVS reads may hold.
.subckt ingtot_open in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo drive gate fo fo_rg amp_out
+ vcm_drive vcm_gate n x vcm vdd vss

* Front end and copy
xfront in vref n ib_cc ib_ota drive gate fo fo_rg sum_hi sum_lo sum_en vdd vss fe_core

* Shaping and gain
xshaper n x vcm pz_en vdd vss pz_filter
xamplifier x amp_out tia_out vcm ib_tia vdd vss tia

* Discriminator
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator

* Bias and test charge
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_drive vcm_gate vdd vss bias_gen
xinject test_in test_en in vdd vss test_inject

.ends ingtot_open

* Macro, loops closed
.subckt ingtot in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo vdd vss
xchannel in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo booster_gate booster_gate follower
+ follower tia_out vcm_gate vcm_gate n x vcm vdd vss ingtot_open
.ends ingtot
