* Drawn macro on the channel fixture

.include fixture.inc

xdut in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo vdd vss ingtot
