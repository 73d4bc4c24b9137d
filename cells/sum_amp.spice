* Pixel summing amplifier

* Bias lines and common-mode reference
.subckt sum_bias ib pbias pfast nwide vcm vdd vss

* Bias units
XMpbias_leg pbias ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference unit, 10 uA
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit of every slow source
XMpfast_leg pfast ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference unit, 10 uA
XMpfast pfast pfast vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit of the output loads, short for little drain capacitance
XMnwide_source nwide pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PMOS unit, 10 uA
XMnwide nwide nwide vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit of the canceller sinks, low overdrive

* Common-mode reference
* Take 0.6 of an NMOS diode's vgs, so that vcm, and with it the output baseline, is lowest at the fast and
* hot corners, where the gain is highest, and highest at ss_cold, where the amplifier's input pair needs it.
XMlevel_source level pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, one unit
XMlevel level level vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, about 7 uA after the divider
XRdivider_1 level divider_1 vss sky130_fd_pr__res_high_po w=0.35 l=26.2 $ 25 kohm strips, four above and six below
XRdivider_2 divider_1 divider_2 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_3 divider_2 divider_3 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_4 divider_3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_5 vcm divider_5 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_6 divider_5 divider_6 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_7 divider_6 divider_7 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_8 divider_7 divider_8 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_9 divider_8 divider_9 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XRdivider_10 divider_9 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.2
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, divider noise under 1 MHz

.ends sum_bias

* One gain: conveyor, servo, canceller and transimpedance stage
* Loop-break pairs: n to servo_in (servo), line to hold_in (gate hold), amp_out to out (transimpedance).
.subckt sum_half line out vref vcm ib pbias pfast nwide n servo_in hold_in amp_out vdd vss

* Input source, set by the servo
XMsource line hold vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ up to 460 uA within 0.5 V at 1.62 V
XMservo_cap vdd hold vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ MOS capacitor, about 1.3 pF; with the source gate, a 1.5 to 2.5 MHz servo

* Common gate
XMcommon_gate n gate line vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 200 uA, three times the largest signal
XMgate_cap vdd gate vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=6 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16 $ MOS capacitor, about 5 pF, holds the gate at signal frequencies

* Gate hold amplifier
* A current-mirror amplifier, because the gate sits about 0.5 V under its inputs; LVT loads for headroom.
XMhold_tail hold_tail ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2.7 uA, five units long
XMhold_line hold_left hold_in hold_tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long enough for a few mV of offset at the line
XMhold_ref hold_right vref hold_tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the line side
XMhold_left hold_left hold_left vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=2 for matching; LVT keeps 0.3 V on the pair at 1.62 V
XMhold_right hold_right hold_right vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the left load
XMhold_copy_left hold_flip hold_left vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the left load
XMhold_flip hold_flip hold_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, small so that its pole sits far above the 1 MHz crossover
XMhold_sink gate hold_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the flip diode
XMhold_source gate hold_right vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the right load

* Servo amplifier
* Integrate the canceller input against vcm onto the source gate. The output copies carry a quarter of the
* input current, a quarter wide, so that the integrator needs a smaller capacitor.
XMservo_tail servo_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.4 uA; a small gm for a small integrator
XMservo_n servo_left servo_in servo_tail servo_tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.7 uA, gm near 10 uS
XMservo_ref servo_right vcm servo_tail servo_tail sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the n side
XMservo_left servo_left servo_left vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four 2 um fingers, so that the quarter copy matches them finger for finger
XMservo_right servo_right servo_right vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as the left diode
XMservo_sink hold servo_left vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy, one 2 um finger
XMservo_copy_right servo_flip servo_right vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ unit copy into the flip diode
XMservo_flip servo_flip servo_flip vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four 2 um fingers, as the NMOS diodes
XMservo_source hold servo_flip vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy, one 2 um finger

* Common-gate sinks
* R2 returns to vss and takes vcm / R2, about 100 uA. The rest leaves through a sink at low overdrive,
* since n falls by about 0.2 V with 20 photoelectrons.
XMsink n nwide vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 100 uA, ten units

* Canceller
xcanceller n x vss vdd vdd vss pz_filter

* Transimpedance amplifier, two stages for the output swing
XMtia_tail tia_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 120 uA, 12 units
XMtia_inv tia_left x tia_tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm near 0.6 mS at 60 uA; body on vdd keeps 0.1 V over vdsat at ff_hot
XMtia_ref tia_first vcm tia_tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to the inverting input
XMtia_left tia_left tia_left vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide LVT diode, so that the input pair keeps 0.25 V across it at ff_hot
XMtia_mirror tia_first tia_left vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to the diode
XMtia_drive amp_out tia_first vss vss sky130_fd_pr__nfet_01v8_lvt W=52.8 L=0.5 nf=12 ad=7.656 as=8.932 pd=56.28 ps=65.66 $ 200 uA, 3.3 mirror widths
XMtia_load amp_out pfast vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 200 uA, 20 units of the unit finger width
XCcompensation tia_first compensation sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF Miller capacitor, transimpedance loop near 100 to 190 MHz
XRzero compensation amp_out vss sky130_fd_pr__res_high_po w=0.35 l=0.9 $ 1.5 kohm, Miller zero in the left half plane

* Feedback network
XRfeedback out x vss sky130_fd_pr__res_high_po w=0.35 l=30.5 $ 29 kohm, 25 mV a photoelectron at ss_cold
XCfeedback out x sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF, Rf Cf 2.3 ns

.ends sum_half

* Summing amplifier with its loops open
* Each loop-break pair is brought out, so that the loop bench probes the circuit that the macro uses.
.subckt sum_amp_open sum_hi sum_lo out_hi out_lo vref ib n_hi servo_hi hold_hi amp_hi n_lo servo_lo hold_lo
+ amp_lo vdd vss
XMreference ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in, the channel's NMOS unit

* Bias lines, one set for each gain
* A saturated high-gain output kicks its shared bias lines and vcm, which compressed the low gain by 18 %
* at 50 photoelectrons, so each gain has its own.
xbias_high ib pbias_high pfast_high nwide_high vcm_high vdd vss sum_bias
xbias_low ib pbias_low pfast_low nwide_low vcm_low vdd vss sum_bias

* Gains
xhigh sum_hi out_hi vref vcm_high ib pbias_high pfast_high nwide_high n_hi servo_hi hold_hi amp_hi vdd vss sum_half
xlow sum_lo out_lo vref vcm_low ib pbias_low pfast_low nwide_low n_lo servo_lo hold_lo amp_lo vdd vss sum_half
.ends sum_amp_open

* Summing amplifier, loops closed
.subckt sum_amp sum_hi sum_lo out_hi out_lo vref ib vdd vss
xamplifier sum_hi sum_lo out_hi out_lo vref ib n_hi n_hi sum_hi out_hi n_lo n_lo sum_lo out_lo vdd vss
+ sum_amp_open
.ends sum_amp
