* Mirror copy and bias line

.subckt copy_mirror m n ib_cc pb vdd vss

* Bias line for the PMOS sources
XMref ib_cc ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in
XMturn pb_diode ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdiode pb_diode pb_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of every pb source

* Bias noise filter near 10 kHz
* The pb line sets 650 uA of sources at the anode and the booster, so filter the noise of the
* reference legs before it reaches them.
XRfilter pb_diode pb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 190 kohm
XCfilter vdd pb vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=4 nf=50 ad=72.5 as=75.4 pd=522.9 ps=543.78 $ MOS capacitor, about 17 pF

* Mirror input at the common-gate drain
XMinput m m vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=1.45 as=2.175 pd=6.16 ps=9.24 $ 200 uA plus signal

* Copy at half the input
XMcopy n m vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ k_m = 0.5

* Subtraction source of k_m I_B
XMsubtract n pb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=10 ad=2.9 as=3.19 pd=26.8 ps=29.48 $ 100 uA, matched to MPB

.ends copy_mirror
