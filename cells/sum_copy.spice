* Sum copies and their steering

.subckt sum_copy m pb ib_cc sum_en sum_hi sum_lo vdd vss

* Copies of the mirror input
* The high-gain fingers sit in the mirror row among the input and the main copy.
XMcopy_high drain_high m vss vss sky130_fd_pr__nfet_01v8 W=30 L=1.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 1/4 of the input, 80 uA standing
XMcopy_low drain_low m vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=1.5 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 1/32 of the input, 10 uA standing; one finger at the row's length

* Return sources at 85 % of each copy's share of I_B
* The copy must always sink more than its return, because a copy short of its return stops sinking
* and loses the photoelectron; 15 % keeps it clear of the mismatch of both.
XMreturn_high drain_high pb vdd vdd sky130_fd_pr__pfet_01v8 W=54.4 L=2 nf=8 ad=7.888 as=9.86 pd=56.72 ps=70.9 $ 68 uA, 6.8 units of the pb source
XMreturn_low drain_low pb vdd vdd sky130_fd_pr__pfet_01v8 W=6.8 L=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 8.5 uA, 0.85 of a unit

* Steering pairs
* Native switches: the sum side is driven to vdd and runs in triode, holding the copy's drain at the
* line; the dump side's gate sits on m, so it takes the current only when the sum side is off and then
* holds the drain just under m.
XMsteer_high sum_hi steer drain_high vss sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 1 kohm on at ss_cold
XMdump_high vdd m drain_high vss sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches its switch
XMsteer_low sum_lo steer drain_low vss sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the current
XMdump_low vdd m drain_low vss sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable inverter
XMinv_n enable_b sum_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinv_p enable_b sum_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Slow steering edge
* A starved inverter charges the steering gates at about 0.2 uA, so that the copy's standing and dark
* current move between the line and vdd over about 1 us, which the sum amplifier's servo follows.
XMstarve_p ramp_p pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 uA from the pb unit
XMramp_p steer enable_b ramp_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMramp_n steer enable_b ramp_n vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstarve_n ramp_n ib_cc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 uA from the ib_cc unit
XMramp_cap vss steer vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ MOS capacitor, about 1.7 pF once inverted
.ends sum_copy
