* Pole-zero canceller

.subckt pz_filter n x vcm pz_en vdd vss
* Zero network
* Centre the zero at 60 ns rather than the 40 ns sensor decay, because under-compensation over corners leaves a positive tail.
* R1 is six equal strips in series, drawn between two dummy strips. Each strip has its own heads (685 ohm at
* w = 0.35 um in the kit's model), so six of 8.22 um give the 50.3 kohm of one 54.3 um resistor.
XR1_1 n r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=8.22 $ 8.4 kohm a strip
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=8.22
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=8.22
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.35 l=8.22
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.35 l=8.22
XR1_6 r1_5 x vss sky130_fd_pr__res_high_po w=0.35 l=8.22
XC1 x n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.04 pF; drawn, its plates add about 60 fF more between n and x, for R1 C1 near 59 ns

* DC return to vcm
XR2 n vcm vss sky130_fd_pr__res_high_po w=0.35 l=4.06 $ 5 kohm, k 0.08 with the amplifier input

* Enable inverter
XMinv_n pz_off pz_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinv_p pz_off pz_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bypass gate
XMbypass_n n pz_off x vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the bypass, 0.7 kohm on at ss_cold; one finger, since the kit's generator alternates the gate contacts of short fingers
XMbypass_p n pz_en x vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak near 0.7 V, completes the gate
.ends pz_filter
