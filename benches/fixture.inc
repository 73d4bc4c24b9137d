* Channel fixture: supplies, references, sensor and loads

.include ../cells/ingtot.spice

.param vdd=1.8
.param supply_start=1 supply_ramp=1n dead_vp=0
.param csensor=100p idark=0
.param npe_a=1 t_a=100n npe_b=0 t_b=600n
.param pz_on=1 test_on=0 test_step=0 t_step=100n
.param vref_level=1.1 vth_level=0.8 vth_idle=0
.param sum_on=1 sum_next=1 t_sum=1

* Supplies
vsupply vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vground vss 0 0

* References through their source impedance
vvref vref_source 0 {vref_level}
rvref vref_source vref 1k
* vth_idle=1 holds the threshold at vdd, out of the pulse's reach
vvth vth_source 0 {vth_level + vth_idle*(vdd - vth_level)}
rvth vth_source vth 1k

* Logic pins
vpz pz_source 0 {pz_on*vdd}
rpz pz_source pz_en 50
vtesten test_en_source 0 {test_on*vdd}
rtesten test_en_source test_en 50
vsumen sum_en_source 0 pwl(0 {sum_on*vdd} {t_sum} {sum_on*vdd} {t_sum+10n} {sum_next*vdd})
rsumen sum_en_source sum_en 50

* Sum lines at the summing amplifier's inputs, held at vref
vsumhi sum_hi_source 0 {vref_level}
rsumhi sum_hi_source sum_hi 300
vsumlo sum_lo_source 0 {vref_level}
rsumlo sum_lo_source sum_lo 300

* Test step from a 50 ohm source
vtest test_source 0 pulse(0 {test_step} {t_step} 1n 1n 10u 20u)
rtest test_source test_in 50

* Sensor
csense in 0 {csensor}
idark 0 in {idark}
bsensor 0 in i = {npe_a}*12u*(time < {t_a} ? 0 : time < {t_a}+1n ? (time-{t_a})/1n : exp(-(time-{t_a}-1n)/40n))
+ + {npe_b}*12u*(time < {t_b} ? 0 : time < {t_b}+1n ? (time-{t_b})/1n : exp(-(time-{t_b}-1n)/40n))

* Loads
cmonitor tia_out 0 100f
cwire tot_out 0 50f
xload tot_out vss vss vdd vdd tot_buffered sky130_fd_sc_hd__buf_2
