* Constant-gm bias and common-mode reference
.subckt bias_gen ib_cc ib_ota ib_tia ib_disc vcm vcm_drive vcm_gate vdd vss

* Beta multiplier
XMref vn vn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMwide1 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, K=4
XMwide2 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide3 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwide4 vp vn degen vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdegen degen vss vss sky130_fd_pr__res_high_po w=0.35 l=14 $ sets 5 uA
XMdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy vg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Reference level
* Stack the replica and the level resistor on the diode branch, so that the reference costs no extra current.
XMreplica vg vg vr vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ follower density
XRlevel vr vn vss sky130_fd_pr__res_high_po w=0.35 l=19 $ vr near 0.70 V

* Start-up
* Pull the start node up by a long device rather than by capacitance, so that any supply ramp starts the loop.
XMstart_up start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 to 2 uA once running
XMstart_sense start vn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA against the pull-up
XMstart_kick vp start vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output sources
XMout_cc ib_cc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA
XMout_ota ib_ota vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMout_tia ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMout_disc ib_disc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Common-mode buffer
* The shunt's vsg moves by 0.5 V between ss_cold with dark current and ff_hot at rest, and vcm_drive has only about
* 0.7 V between the follower and its current source at 1.62 V. Size the shunt to centre vcm_drive, and run the current
* source at low overdrive from its own diode, so that neither device leaves saturation.
XMfollower_leg vp_follower vn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMfollower_diode vp_follower vp_follower vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ about half the overdrive of vp
XMfollower_bias vcm_drive vp_follower vdd vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 10 uA
XMfollower vcm_drive vg vcm vss sky130_fd_pr__nfet_01v8_lvt W=64 L=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ replica density
XMshunt vcm vcm_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.1 V to spare for the follower and its source
XMsink vcm vn vss vss sky130_fd_pr__nfet_01v8_lvt W=36 L=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 45 uA

* Decoupling
* Put a resistor in series with the decoupling capacitor, so that its zero sits under the loop's unity crossing and
* the phase margin stays above 60 degrees.
XRdamp vcm damp vss sky130_fd_pr__res_high_po w=2.85 l=1 $ 260 ohm with its heads
XMdecouple vss damp vss vss sky130_fd_pr__nfet_01v8_lvt W=1200 L=4 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38 $ MOS capacitor

.ends
