* Two-stage discriminator
.subckt discriminator inp inm out ib_disc vdd vss

* Bias mirror
XMbias ib_disc ib_disc vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low overdrive, so that the tail keeps headroom
XMtail tail ib_disc vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 80 uA

* Input pair
XMpairp first inp tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ offset and headroom at 0.75 V
XMpairm mirror inm tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Mirror load
XMloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMloadp first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gain stage
XMgain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load current density
XMsink second ib_disc vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 60 uA

* Output inverters
XMinv1n second_b second vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinv1p second_b second vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv2n out second_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buf_2 input and 50 fF
XMinv2p out second_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
