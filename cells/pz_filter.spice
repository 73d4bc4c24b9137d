* Pole-zero canceller

.subckt pz_filter n x vcm pz_en vdd vss
* Zero network
* Centre the zero at 60 ns rather than the 40 ns sensor decay, because under-compensation over corners leaves a positive tail.
XR1 n x vss sky130_fd_pr__res_high_po w=0.35 l=54.3 $ 55 kohm
XC1 x n sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.09 pF, R1 C1 60 ns

* DC return to vcm
XR2 n vcm vss sky130_fd_pr__res_high_po w=0.35 l=4.06 $ 5 kohm, k 0.08 with the amplifier input

* Enable inverter
XMinv_n pz_off pz_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinv_p pz_off pz_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bypass gate
XMbypass_n n pz_off x vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ carries the bypass, 0.7 kohm on at ss_cold
XMbypass_p n pz_en x vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ weak near 0.7 V, completes the gate
.ends pz_filter
