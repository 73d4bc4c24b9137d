* Transimpedance amplifier

.subckt tia_ota inm out vcm ib_tia vdd vss
* Bias mirror
XMbias ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA reference diode
XMpbias_leg pbias ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference for tail and cascode leg

* Cascode gate bias
XMvcn_leg vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long narrow diode puts the folding nodes near 0.4 V
XMvcp_leg vcp ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.8 L=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ tracks the cascode threshold, leaves 0.3 V on the top mirror

* Input pair and tail
* Tie each input well to the tail to lower the threshold, because the tail has 0.25 V at ss_cold.
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=184 L=1 nf=5 ad=32.016 as=32.016 pd=222.54 ps=222.54 $ 230 uA
XMin_inv fold_out inm tail tail sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=4 ad=21.75 as=32.625 pd=151.16 ps=226.74 $ gm 1.5 mS at 115 uA
XMin_ref fold_ref vcm tail tail sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=4 ad=21.75 as=32.625 pd=151.16 ps=226.74 $ gm 1.5 mS at 115 uA

* Folding sinks
XMsink_out fold_out ib_tia vss vss sky130_fd_pr__nfet_01v8 W=28 L=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 140 uA, 25 uA left for the cascode
XMsink_ref fold_ref ib_tia vss vss sky130_fd_pr__nfet_01v8 W=28 L=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 140 uA, 25 uA left for the cascode

* Cascodes
XMncas_out out vcn fold_out vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMncas_ref mirror vcn fold_ref vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMpcas_out out vcp top_out vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMpcas_ref mirror vcp top_ref vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Output mirror
XMtop_out top_out mirror vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ short channel keeps the mirror pole above 1 GHz
XMtop_ref top_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends tia_ota

.subckt tia_feedback out inm vss
* Feedback network
XRfeedback out inm vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm
XCfeedback out inm sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 30 fF, Rf Cf 1.8 ns
.ends tia_feedback

.subckt tia x amp_out out vcm ib_tia vdd vss
* Bring the amplifier output out apart from the feedback node, so that a loop probe can go between them.
xota x amp_out vcm ib_tia vdd vss tia_ota
xfeedback out x vss tia_feedback
.ends tia
