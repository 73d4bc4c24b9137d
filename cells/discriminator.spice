* Buffered discriminator
.subckt discriminator inp inm out ib_disc vdd vss

* Bias mirror
XMbias ib_disc ib_disc vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA reference, long for matching
XMfollower_sink_p fp ib_disc vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 30 uA; its mismatch moves the follower's vgs
XMfollower_sink_m fm ib_disc vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches XMfollower_sink_p
XMtail tail ib_disc vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 40 uA

* Input followers
* Both inputs go through matched native followers, so that tia_out sees a gate whose charge does not
* change when the pair switches, and the pair's kick-back lands on a low-impedance node.
XMfollower_p vdd inp fp vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 72 um2 for about 1 mV of offset; L at the bin's longest
XMfollower_m vdd inm fm vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches XMfollower_p

* Input pair
* A native pair works at the followers' 0.55 to 0.75 V and leaves about 0.4 V for the tail at ss_cold.
XMpair_p a fp tail vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ weak inversion, gm/ID near 20
XMpair_m b fm tail vss sky130_fd_pr__nfet_03v3_nvt W=80 L=0.9 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches XMpair_p

* Diode loads
* Diodes keep the pair's drains within about 0.25 V, so the pair never leaves saturation and its drains
* swing too little to kick back through the gate-drain capacitance.
XMload_p a a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low gm/ID for a preamplifier gain near 4
XMload_m b b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMload_p

* Output stage
XMcopy_p second a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the load, for the output slew
XMcopy_m c b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMcopy_p
XMturn c c vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm/ID, so that its offset counts a third
XMpull second c vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMturn

* Output inverters
XMinv1n second_b second vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum size, light load on second
XMinv1p second_b second vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for a trip point near vdd/2
XMinv2n out second_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buf_2 input and 50 fF
XMinv2p out second_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges

.ends
