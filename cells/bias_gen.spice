* Constant-gm bias and common-mode reference
.subckt bias_gen ib_cc ib_ota ib_tia ib_disc vcm vcm_drive vcm_gate vdd vss

* Beta multiplier
* An offset in the core or in its mirror moves vcm about twice over, through vn and through the current in
* XRlevel. Build the core from large units, with a ratio of 16 that puts about 0.16 V across XRdegen, and run the
* mirror at low gm/I.
XMref vn vn vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5.2 uA, 144 um2 unit for 0.45 mV of offset
XMwide1 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 16 units, K=16
XMwide2 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide3 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide4 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide5 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide6 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide7 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide8 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide9 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide10 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide11 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide12 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide13 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide14 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide15 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMwide16 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=132.8 $ sets 5.2 uA at tt; 1.41 um wide for 0.15 % matching
XMdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=16 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 768 um2 for 0.4 mV of offset
XMcopy vg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=16 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ W/L of 3 keeps 90 mV above vdsat at ss_cold

* Reference level
* Stack the replica and the level resistor on the diode branch, so that the reference costs no extra current.
XMreplica vg vg vr vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ follower density, 64 um2
XRlevel vr vn vss sky130_fd_pr__res_high_po w=1.41 l=52.5 $ vcm 0.65 to 0.71 V over the corners

* Start-up
* Pull the start node up by a long device rather than by capacitance, so that any supply ramp starts the loop.
XMstart_up start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 2 uA once running
XMstart_sense start vn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA against the pull-up
XMstart_kick vp start vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output sources
XMout_cc ib_cc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 10.4 uA at tt; L=8 tracks the L=16 diode within 1 %
XMout_ota ib_ota vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMout_tia ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMout_disc ib_disc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* Common-mode buffer
* The shunt's vsg moves by 0.5 V between ss_cold with dark current and ff_hot at rest, and vcm_drive has only about
* 0.7 V between the follower and its current source at 1.62 V. Size the shunt to centre vcm_drive, and run the current
* source at low overdrive from its own diode, so that neither device leaves saturation.
XMfollower_leg vp_follower vn vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 uA, core unit
XMfollower_diode vp_follower vp_follower vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ standard threshold, half the lvt offset for its area
XMfollower_bias vcm_drive vp_follower vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=4 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 10 uA; wider would load vcm_drive and cost phase margin
XMfollower vcm_drive vg vcm vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ replica density, 128 um2; not wider, for the same reason
XMshunt vcm vcm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.1 V to spare for the follower and its source
XMsink vcm vn vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 43 to 48 uA over the corners

* Follower gate
* Hold vg with a capacitor. The replica alone is too soft near the buffer's crossover, where vg would follow vcm
* through the follower's gate capacitance and cost phase margin.
XMgate_decouple vss vg vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ MOS capacitor, 0.7 pF

* Decoupling
* Put a resistor in series with the decoupling capacitor, so that its zero sits under the loop's unity crossing and
* the phase margin stays above 60 degrees.
XRdamp vcm damp vss sky130_fd_pr__res_high_po w=2.85 l=1 $ 260 ohm with its heads
XMdecouple vss damp vss vss sky130_fd_pr__nfet_01v8_lvt W=1200 L=4 nf=12 ad=174 as=203 pd=1203.48 ps=1404.06 $ MOS capacitor

.ends
