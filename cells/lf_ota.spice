* Low-frequency loop amplifier

.subckt lf_ota in vref fo ib_ota vdd vss

* Bias
XMref ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in
XMtail tail ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMsink fo ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower current

* Input pair, anode on the diode side
XMin mirror in tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm near 130 uS
XMref_in out vref tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Mirror load
XMmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMout out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Zero near 20 kHz
* The series RC makes the amplifier proportional (gain near 50) through the 100 kHz handover,
* so it does not notch the booster, while it still integrates the anode error to zero at DC.
XRzero out zero vss sky130_fd_pr__res_high_po w=0.35 l=480 $ 450 kohm
XCzero zero vss vss vss sky130_fd_pr__nfet_01v8_lvt W=750 L=4 nf=75 ad=108.75 as=111.65 pd=771.75 ps=793.52 $ MOS capacitor, about 26 pF

* Follower to Rg
XMfollow vdd out fo vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74 $ small level shift, OTA output stays in range at 1.62 V

.ends lf_ota
