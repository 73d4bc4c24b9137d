* Regulated common gate

.subckt conveyor in m drive gate fo_rg pb pl vdd vss

* Input bias source
XMpb in pb vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 $ I_B = 320 uA, 32 units

* Common gate
XMcg m gate in vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ LVT: gate stays above the booster's saturation voltage

* Booster and its load
XMb drive booster vss vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 200 um2 of gate for its 1/f noise, gm/ID near 18 for its thermal noise
XMload drive pl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 800 uA, 80 units at a third of the booster gm

* Booster gain limit
* The AC-coupled resistor holds the booster gain near 15 where the booster loop crosses over, so that the
* common-gate gate pole stays well above the crossover, while the DC gain stays high for the LF loop.
XRlimit drive limit vss sky130_fd_pr__res_high_po w=1.41 l=5.6 $ 1.3 kohm
XMlimit_cap vdd limit vdd vdd sky130_fd_pr__pfet_01v8_lvt W=600 L=4 nf=6 ad=87 as=116 pd=601.7 ps=802.3 $ MOS capacitor, about 20 pF

* Handover near 100 kHz, alpha near 0.9
XCc1 in booster sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCc2 in booster sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCc3 in booster sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCc4 in booster sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRg fo_rg booster vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm

.ends conveyor
