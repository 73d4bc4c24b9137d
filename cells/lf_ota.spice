* Low-frequency loop amplifier

.subckt lf_ota in vref fo ib_ota vdd vss

* Bias
XMref ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA in
XMtail tail ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XMturn pbias ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit of the folding sources, L 4 for their offset share

* Cascode gates
* Each gate is a replica diode of its cascode shifted by a resistor, so that the device under the
* cascode keeps about 0.3 V at every corner.
XMcasp_leg casp ib_ota vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
XRcasp casp_top casp vss sky130_fd_pr__res_high_po w=0.35 l=140 $ 130 kohm
XMcasp casp_top casp_top vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density
XMcasn_leg casn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
XRcasn casn casn_bottom vss sky130_fd_pr__res_high_po w=0.35 l=75 $ 70 kohm
XMcasn casn_bottom casn_bottom vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode density

* Input pair, anode on the diode side
XMin fold_in in tail vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion, gm near 110 uS, 40 um2 for the offset
XMin_ref fold_out vref tail vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Folding sources
XMfold_in fold_in pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA, 15 uA left for the cascode
XMfold_out fold_out pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Cascodes
XMcasp_in diode casp fold_in vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ LVT: the output reaches 1.1 V at 1.62 V
XMcasp_out out casp fold_out vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMcasn_in diode casn sink_in vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcasn_out out casn sink_out vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cascoded mirror
XMsink_in sink_in diode vss vss sky130_fd_pr__nfet_01v8 W=24 L=8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ long channel, low noise current and offset
XMsink_out sink_out diode vss vss sky130_fd_pr__nfet_01v8 W=24 L=8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Zero near 80 kHz
* The series RC makes the amplifier proportional (gain near 10) through the 100 kHz handover, so that it does not
* notch the booster, while it integrates the anode error to zero at DC.
XRzero out zero vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm
XMzero_cap vss zero vss vss sky130_fd_pr__nfet_01v8_lvt W=600 L=4 nf=6 ad=87 as=116 pd=601.7 ps=802.3 $ MOS capacitor, about 20 pF, inverted above 0.6 V

* Follower to Rg
XMfollow vdd out fo vss sky130_fd_pr__nfet_03v3_nvt W=8 L=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native: 0.07 to 0.2 V of shift keeps the output mid-range
XMsink fo ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA of follower current

.ends lf_ota
