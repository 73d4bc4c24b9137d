* Summing amplifier fixture: supplies, references, lines and loads

.param vdd=1.8
.param idc_hi=12u idc_lo=1.5u step_hi=0
.param npe_hi=0 npe_lo=0 t_pe=100n

* Supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vvref vref_source 0 1.1
rvref vref_source vref 1k
iib vdd ib 10u

* Lines: 2 pF of wire and 7 channel output stages each
cline_hi sum_hi 0 4p
cline_lo sum_lo 0 4p

* Standing and dark current sunk by the channels
* Start the operating point with the lines at vref: ideal sinks also admit a state with the line far below
* vss and the input source off, which real channel outputs cannot reach.
.nodeset v(sum_hi)=1.1 v(sum_lo)=1.1
idc_hi sum_hi 0 {idc_hi}
idc_lo sum_lo 0 {idc_lo}

* One channel's steering edge: its whole DC ramped on over 1 us at 1 us, and off again at 5 us
istep_hi sum_hi 0 pwl(0 0 1u 0 2u {step_hi} 5u {step_hi} 6u 0)

* Photoelectrons: the sensor's shape through the channel conveyor's 2 ns input pole, 1 V per uA
bshape_hi shape_hi 0 v = {npe_hi}*3*(time < {t_pe} ? 0 : time < {t_pe}+1n ? (time-{t_pe})/1n : exp(-(time-{t_pe}-1n)/40n))
rpole_hi shape_hi pole_hi 1k
cpole_hi pole_hi 0 2p
gpulse_hi sum_hi 0 pole_hi 0 1u
bshape_lo shape_lo 0 v = {npe_lo}*0.375*(time < {t_pe} ? 0 : time < {t_pe}+1n ? (time-{t_pe})/1n : exp(-(time-{t_pe}-1n)/40n))
rpole_lo shape_lo pole_lo 1k
cpole_lo pole_lo 0 2p
gpulse_lo sum_lo 0 pole_lo 0 1u

* Output loads: the pixel's output wire
cout_hi out_hi 0 200f
cout_lo out_lo 0 200f
