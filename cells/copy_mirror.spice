* Mirror copy and bias line

.subckt copy_mirror m n ib_cc pb pl vdd vss

* Bias line for the PMOS sources
XMref ib_cc ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in
XMturn pb_diode ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb_diode pb_diode pb_diode vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every pb source

* Bias noise filter near 50 kHz
* The pb line sets 480 uA of sources at the anode and the copy, so filter the noise of the reference
* legs before it reaches them.
XRfilter pb_diode pb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 190 kohm
XMfilter_cap vdd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=500 L=4 nf=5 ad=87 as=87 pd=601.7 ps=601.7 $ MOS capacitor, about 17 pF

* Booster load line near 120 kHz
* The load needs a high overdrive for a low noise current, so it has its own unit and filter.
XMturn_load pl_diode ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpl_diode pl_diode pl_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the booster load
XRfilter_load pl_diode pl vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 190 kohm
XMfilter_load_cap vdd pl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=2 ad=29 as=58 pd=200.6 ps=401.2 $ MOS capacitor, about 7 pF

* Mirror input at the common-gate drain
XMinput m m vss vss sky130_fd_pr__nfet_01v8 W=120 L=1.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ 320 uA plus signal and dark current; 180 um2 for the copy ratio

* Copy at half the input
XMcopy n m vss vss sky130_fd_pr__nfet_01v8 W=60 L=1.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ k_m = 0.5

* Subtraction source of k_m I_B
XMsubtract n pb vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ 160 uA, 16 units matched to the input source

.ends copy_mirror
