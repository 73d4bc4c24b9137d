* Channel with loop probes

.include fixture.inc

* Channel, every loop opened at its break pair
xdut in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo drive gate fo fo_rg amp_out vcm_drive
+ vcm_gate n x vcm vdd vss ingtot_open
.include wires.inc

* Probes: voltage in series, current into the driving side
vprobe_booster gate drive dc 0 ac 0
iprobe_booster 0 drive dc 0 ac 0
vprobe_lf fo_rg fo dc 0 ac 0
iprobe_lf 0 fo dc 0 ac 0
vprobe_tia tia_out amp_out dc 0 ac 0
iprobe_tia 0 amp_out dc 0 ac 0
vprobe_vcm vcm_gate vcm_drive dc 0 ac 0
iprobe_vcm 0 vcm_drive dc 0 ac 0
