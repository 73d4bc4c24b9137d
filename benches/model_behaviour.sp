* Model bench: the behavioural model at each photoelectron count
* The model bench loads the compiled model, and puts the corner's header, the model cards and the
* counts ahead of this deck.

.include fixture.inc
.include ../model/ingtot_model.spice

xmodel in vref vth tia_out tot_out vdd vss ingtot_model

.include model_counts.inc
