* Model replay: the model's back end driven by the transistors' copy current
* The replay bench loads the compiled model, and puts the corner's header, the model cards, the
* counts and icopy, the recorded copy current drawn from n, ahead of this deck.

.include fixture.inc

* The model's conveyor stays on the sensor, and its current goes nowhere.
nfront in vref cc vss ingtot_front_card
nback n vth tia_out tot_out vdd vss ingtot_back_card

.include model_counts.inc
