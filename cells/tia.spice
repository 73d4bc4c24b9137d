* Transimpedance amplifier

.subckt tia_ota inm out vcm ib_tia vdd vss
* Bias mirror
XMBIAS ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29' pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)' $ 10 uA input diode $ 10 uA reference diode
XMPBIAS_LEG pbias ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29' pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XMPBIAS pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad='int((1+1)/2)*8/1*0.29' as='int((1+2)/2)*8/1*0.29' pd='2*int((1+1)/2)*(8/1+0.29)' ps='2*int((1+2)/2)*(8/1+0.29)' $ reference for tail and cascode leg

* Cascode gate bias
XMVCN_LEG vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad='int((1+1)/2)*8/1*0.29' as='int((1+2)/2)*8/1*0.29' pd='2*int((1+1)/2)*(8/1+0.29)' ps='2*int((1+2)/2)*(8/1+0.29)'
XMVCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad='int((1+1)/2)*0.42/1*0.29' as='int((1+2)/2)*0.42/1*0.29' pd='2*int((1+1)/2)*(0.42/1+0.29)' ps='2*int((1+2)/2)*(0.42/1+0.29)' $ long narrow diode puts the folding nodes near 0.4 V
XMVCP_LEG vcp ib_tia vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29' pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XMVCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.8 L=1 nf=1 ad='int((1+1)/2)*0.8/1*0.29' as='int((1+2)/2)*0.8/1*0.29' pd='2*int((1+1)/2)*(0.8/1+0.29)' ps='2*int((1+2)/2)*(0.8/1+0.29)' $ tracks the cascode threshold, leaves 0.3 V on the top mirror

* Input pair and tail
* Tie each input well to the tail to lower the threshold, because the tail has 0.25 V at ss_cold.
XMTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=184 L=1 nf=23 ad='int((23+1)/2)*184/23*0.29' as='int((23+2)/2)*184/23*0.29' pd='2*int((23+1)/2)*(184/23+0.29)' ps='2*int((23+2)/2)*(184/23+0.29)' $ 230 uA $ 230 uA
XMIN_INV fold_out inm tail tail sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=10 ad='int((10+1)/2)*150/10*0.29' as='int((10+2)/2)*150/10*0.29' pd='2*int((10+1)/2)*(150/10+0.29)' ps='2*int((10+2)/2)*(150/10+0.29)' $ gm 1.5 mS at 115 uA
XMIN_REF fold_ref vcm tail tail sky130_fd_pr__pfet_01v8_lvt W=150 L=0.5 nf=10 ad='int((10+1)/2)*150/10*0.29' as='int((10+2)/2)*150/10*0.29' pd='2*int((10+1)/2)*(150/10+0.29)' ps='2*int((10+2)/2)*(150/10+0.29)' $ gm 1.5 mS at 115 uA

* Folding sinks
XMSINK_OUT fold_out ib_tia vss vss sky130_fd_pr__nfet_01v8 W=28 L=1 nf=14 ad='int((14+1)/2)*28/14*0.29' as='int((14+2)/2)*28/14*0.29' pd='2*int((14+1)/2)*(28/14+0.29)' ps='2*int((14+2)/2)*(28/14+0.29)' $ 140 uA $ 140 uA, 25 uA left for the cascode
XMSINK_REF fold_ref ib_tia vss vss sky130_fd_pr__nfet_01v8 W=28 L=1 nf=14 ad='int((14+1)/2)*28/14*0.29' as='int((14+2)/2)*28/14*0.29' pd='2*int((14+1)/2)*(28/14+0.29)' ps='2*int((14+2)/2)*(28/14+0.29)' $ 140 uA $ 140 uA, 25 uA left for the cascode

* Cascodes
XMNCAS_OUT out vcn fold_out vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad='int((2+1)/2)*12/2*0.29' as='int((2+2)/2)*12/2*0.29' pd='2*int((2+1)/2)*(12/2+0.29)' ps='2*int((2+2)/2)*(12/2+0.29)'
XMNCAS_REF mirror vcn fold_ref vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad='int((2+1)/2)*12/2*0.29' as='int((2+2)/2)*12/2*0.29' pd='2*int((2+1)/2)*(12/2+0.29)' ps='2*int((2+2)/2)*(12/2+0.29)'
XMPCAS_OUT out vcp top_out vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4 ad='int((4+1)/2)*8/4*0.29' as='int((4+2)/2)*8/4*0.29' pd='2*int((4+1)/2)*(8/4+0.29)' ps='2*int((4+2)/2)*(8/4+0.29)'
XMPCAS_REF mirror vcp top_ref vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4 ad='int((4+1)/2)*8/4*0.29' as='int((4+2)/2)*8/4*0.29' pd='2*int((4+1)/2)*(8/4+0.29)' ps='2*int((4+2)/2)*(8/4+0.29)'

* Output mirror
XMTOP_OUT top_out mirror vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=4 ad='int((4+1)/2)*12/4*0.29' as='int((4+2)/2)*12/4*0.29' pd='2*int((4+1)/2)*(12/4+0.29)' ps='2*int((4+2)/2)*(12/4+0.29)' $ short channel keeps the mirror pole above 1 GHz
XMTOP_REF top_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=4 ad='int((4+1)/2)*12/4*0.29' as='int((4+2)/2)*12/4*0.29' pd='2*int((4+1)/2)*(12/4+0.29)' ps='2*int((4+2)/2)*(12/4+0.29)'
.ends tia_ota

.subckt tia_feedback out inm vss
* Feedback network
XRF out inm vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm
XCF out inm sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 30 fF, Rf Cf 1.8 ns
.ends tia_feedback

.subckt tia x amp_out out vcm ib_tia vdd vss
* Bring the amplifier output out apart from the feedback node, so that a loop probe can go between them.
XOTA x amp_out vcm ib_tia vdd vss tia_ota
XFEEDBACK out x vss tia_feedback
.ends tia
