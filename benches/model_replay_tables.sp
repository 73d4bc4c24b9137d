* Model replay: the model with the transistors' DC copy curves in place of its fitted knee
* The replay bench loads the compiled model, and puts the corner's header, the model cards, the
* counts and bcopy, the tabulated copy current drawn from n, ahead of this deck. The copy's card
* keeps only its charge.

.include fixture.inc

nfront in vref cc vss ingtot_front_card
ncopy cc n vss ingtot_copy_card
nback n vth tia_out tot_out vdd vss ingtot_back_card

.include model_counts.inc
