* Model bench: the behavioural model at each photoelectron count
* The model bench loads the compiled model, and puts the corner's header, the model card and the counts
* ahead of this deck.

.include fixture.inc

ndut in vref vth tia_out tot_out vdd vss ingtot_card

.control
set wr_singlescale
set wr_vecnames
foreach count $counts
  alterparam npe_a=$count
  reset
  tran 0.05n $stop
  wrdata model_{$count}.txt v(tot_out) v(tia_out)
end
.endc
