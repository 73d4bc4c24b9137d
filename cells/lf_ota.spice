* Low-frequency loop amplifier

.subckt lf_ota in vref fo ib_ota vdd vss

* Bias
XMref ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in
XMtail tail ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XMsink fo ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower current

* Input pair, anode on the diode side
XMin mirror in tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMref_in out vref tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Mirror load
XMmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMout out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Proportional gain near 10
* Load the output with a resistor so that the gain stays flat through the 100 kHz handover.
XRgain out mirror vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 94 kohm

* Follower to Rg
XMfollow vdd out fo vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift down to the MB gate

.ends lf_ota
