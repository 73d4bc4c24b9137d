* Channel with loop probes

.include ../cells/conveyor.spice
.include ../cells/lf_ota.spice
.include ../cells/copy_mirror.spice
.include ../cells/tia.spice

.param vdd=1.8
.param csensor=100p

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* References and logic pins
vvref vref_source 0 1.1
rvref vref_source vref 1k
vvth vth_source 0 0.8
rvth vth_source vth 1k
vpz pz_source 0 {vdd}
rpz pz_source pz_en 50
rtesten test_en 0 50
rtest test_in 0 50

* Sensor
csense in 0 {csensor}

* Front end, opened at the common-gate gate and at the follower output
xconveyor in m drive gate fo_rg pb vdd vss conveyor
xota in vref fo ib_ota vdd vss lf_ota
xmirror m n ib_cc pb vdd vss copy_mirror

* Shaping, amplifier opened at its output, discriminator
xshaper n x vcm pz_en vdd vss pz_filter
xamplifier x amp_out vcm ib_tia vdd vss tia_ota
xfeedback tia_out x vss tia_feedback
xcomparator tia_out vth tot_out ib_disc vdd vss discriminator
xbias ib_cc ib_ota ib_tia ib_disc vcm vdd vss bias_gen
xinject test_in test_en in vdd vss test_inject

* Probes: voltage in series, current into the driving side
vprobe_booster gate drive dc 0 ac 0
iprobe_booster 0 drive dc 0 ac 0
vprobe_lf fo_rg fo dc 0 ac 0
iprobe_lf 0 fo dc 0 ac 0
vprobe_tia tia_out amp_out dc 0 ac 0
iprobe_tia 0 amp_out dc 0 ac 0

* Wire loads as in the top level (estimates) and bench loads
cwire_n n 0 20f
cwire_x x 0 10f
cwire_vcm vcm 0 30f
cwire_out tia_out 0 20f
cwire_in in 0 50f
cmonitor tia_out 0 100f
cwire tot_out 0 50f
xload tot_out vss vss vdd vdd tot_buffered sky130_fd_sc_hd__buf_2
