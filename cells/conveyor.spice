* Regulated common gate

.subckt conveyor in m drive gate fo pb vdd vss

* Input bias source MPB
XMpb in pb vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=20 ad=5.8 as=6.09 pd=53.6 ps=56.28 $ I_B = 200 uA

* Common gate MCG
XMcg m gate in vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=0.35 nf=24 ad=17.4 as=18.85 pd=141.92 ps=153.74 $ LVT: gate stays above the MB saturation voltage

* Booster MB and its load
* Keep MB short: its output resistance sets the booster gain near 20 and the gate pole above 200 MHz.
XMb drive booster vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=12.325 pd=93.44 ps=99.3 $ 350 uA, gm near 7 mS
XMload drive pb vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=1 nf=35 ad=10.15 as=10.44 pd=93.16 ps=95.74 $ 350 uA source

* Handover near 100 kHz
XCc1 in booster sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCc2 in booster sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRg fo booster vss sky130_fd_pr__res_high_po w=0.35 l=340 $ 320 kohm

* Wire loads (estimates)
cwire_gate gate vss 10f
cwire_m m vss 10f

.ends conveyor
