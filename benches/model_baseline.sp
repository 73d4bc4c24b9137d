* Model bench: the model's baseline at rest
* The model bench loads the compiled model, and puts the corner's header and the model cards ahead of
* this deck. The run ends before the fixture's sensor pulse.

.include fixture.inc
.include ../model/ingtot_model.spice

xmodel in vref vth tia_out tot_out vdd vss ingtot_model

.control
set wr_singlescale
set wr_vecnames
tran 1n 90n
wrdata baseline.txt v(tia_out)
.endc
