* Channel on its fixture

.include fixture.inc

* Channel, loops closed as in the macro, with its top-level wires
xdut in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo booster_gate booster_gate follower
+ follower tia_out vcm_gate vcm_gate n x vcm vdd vss ingtot_open
.include wires.inc
