* ingtot behavioural channel
* The model cards ingtot_front_card, ingtot_copy_card and ingtot_back_card come from the
* including deck.

.subckt ingtot_model in vref vth tia_out tot_out vdd vss
nfront in vref cc vss ingtot_front_card
ncopy cc n vss ingtot_copy_card
nback n vth tia_out tot_out vdd vss ingtot_back_card
.ends ingtot_model
