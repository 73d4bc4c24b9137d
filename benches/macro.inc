* Drawn macro on the channel fixture

.include fixture.inc

xdut in vref vth test_in test_en pz_en tia_out tot_out vdd vss ingtot
