* Model bench: the behavioural model at each photoelectron count
* The model bench loads the compiled model, and puts the corner's header, the model card and the counts
* ahead of this deck.

.include fixture.inc

ndut in vref vth tia_out tot_out vdd vss ingtot_card

.control
set prefix = model
.endc
.include model_counts.inc
