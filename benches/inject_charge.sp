* ingtot injected charge into a held anode, enabled and disabled
* The conveyor holds the anode at vref within a few ohms, so a source at vref stands in for it here, and the
* bench reads the charge that a ten-photoelectron step on test_in delivers through the drawn injector. In an
* array test_in runs as a bus, so a disabled channel sees the same step.

.param test_step=0.5 vref_level=1.1 test_on=1

* Supply and the held anode
vsupply vdd 0 {vdd}
vground vss 0 0
vanode in 0 {vref_level}

* Enable and the step, driven as in the channel's injection bench
vtesten test_en 0 {test_on*vdd}
vtest test_source 0 pulse(0 {test_step} 100n 1n 1n 10u 20u)
rtest test_source test_in 50
xinject test_in test_en in vdd vss test_inject

.control
set wr_singlescale
set wr_vecnames

* Charge into the anode over 2 us, and its decay time
tran 0.1n 2.1u
meas tran charge integ i(vanode) from=100n to=2.1u
meas tran peak_current max i(vanode) from=100n to=300n
meas tran decay_at when i(vanode)=peak_current*0.3679 fall=1 from=100n
let charge_pc = abs(charge) * 1e12
let decay_ns = (decay_at - 101n) * 1e9


* Charge per sensor photoelectron: 12 uA with a 1 ns rise and a 40 ns decay
let photoelectron_pc = 12e-6 * (40e-9 + 0.5e-9) * 1e12
let enabled_pe = charge_pc / photoelectron_pc
print charge_pc decay_ns enabled_pe

* The same step with the injector disabled
alterparam test_on=0
reset
tran 0.1n 2.1u
meas tran charge_off integ i(vanode) from=100n to=2.1u
let photoelectron_pc = 12e-6 * (40e-9 + 0.5e-9) * 1e12
let disabled_pe = abs(charge_off) * 1e12 / photoelectron_pc
print disabled_pe
.endc
