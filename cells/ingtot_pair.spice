* Two abutted channel macros

.subckt ingtot_pair in_a vref_a vth_a test_in_a test_en_a pz_en_a sum_en_a tia_out_a tot_out_a sum_hi_a sum_lo_a
+ in_b vref_b vth_b test_in_b test_en_b pz_en_b sum_en_b tia_out_b tot_out_b sum_hi_b sum_lo_b vdd vss
xleft in_a vref_a vth_a test_in_a test_en_a pz_en_a sum_en_a tia_out_a tot_out_a sum_hi_a sum_lo_a vdd vss ingtot
xright in_b vref_b vth_b test_in_b test_en_b pz_en_b sum_en_b tia_out_b tot_out_b sum_hi_b sum_lo_b vdd vss ingtot
.ends ingtot_pair
