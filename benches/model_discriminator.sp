* Model bench: discriminator block run
* The model bench puts the corner's header and the cell netlists ahead of this deck, and with them vdrive,
* which replays the transistors' 1 photoelectron pulse at drive, and vth_level, the threshold on it.

* Supply, threshold through its source impedance, bias
vsupply vdd 0 {vdd}
vground vss 0 0
vvth vth_source 0 {vth_level}
rvth vth_source vth 1k
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen

* Comparator on the replayed pulse through a source resistance, with the macro's loads
rdrive drive tia_out 1k
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator
.include wire_values.inc
cwire_out tia_out vss {wire_out}
cmonitor tia_out 0 100f
cwire tot_out 0 50f
xload tot_out vss vss vdd vdd tot_buffered sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames

* At the threshold, then with a threshold that the pulse never reaches
tran 0.05n 200n
wrdata discriminator.txt v(tia_out) v(tot_out) i(vdrive)
alterparam vth_level = 3
reset
tran 0.05n 200n
wrdata quiet.txt v(tia_out) v(tot_out) i(vdrive)
.endc
