* Test charge injector
.subckt test_inject test_in test_en in vdd vss

* Enable inverter
XMinvn enable_b test_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp enable_b test_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Transmission gate
XMpassn test_in test_en gate_out vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 200 ohm at 0.5 V, ss_hot; one finger, since the kit's generator alternates the gate contacts of short fingers
XMpassp test_in enable_b gate_out vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Hold when disabled
* Keep the hold weak, so that the 10 pF plate does not become a low-impedance load on the anode.
XMhold gate_out enable_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Series resistor
* Drawn as the middle strip of three, between two dummy strips.
XRinject gate_out plate vss sky130_fd_pr__res_high_po w=0.69 l=7 $ 3.8 kohm with the gate and source, 40 ns with 10 pF

* Injection capacitor
XCinject1 plate in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCinject2 plate in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCinject3 plate in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCinject4 plate in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCinject5 plate in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends
