* Pixel of seven channels on the sum lines
* The channel's own sum pins reach the lines through current meters, so that its share can be read.
* The fixture's held lines stay on their own nodes and hold nothing here.

.include fixture.inc
.param idark_others=0 cline=2p

* Channel on the sum lines
xdut in vref vth test_in test_en pz_en sum_en tia_out tot_out channel_hi channel_lo booster_gate booster_gate
+ follower follower tia_out vcm_gate vcm_gate n x vcm vdd vss ingtot_open
.include wires.inc
vmeter_hi line_hi channel_hi dc 0
vmeter_lo line_lo channel_lo dc 0

* Include the sum copies' cell by hand, since the channel's drawn fe_core holds them flattened
.include ../cells/sum_copy.spice

* Output stage of a channel at rest
* Its mirror input carries I_B and the dark current from a source matched to the pb unit, as the
* conveyor delivers them.
.subckt idle_stage line_hi line_lo vdd vss
iunit vdd ib_cc 10u
XMref ib_cc ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMturn pb ib_cc vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsource m pb vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9
idark_stage m vss {idark_others}
XMinput m m vss vss sky130_fd_pr__nfet_01v8 W=120 L=1.5 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xsum m pb ib_cc vdd line_hi line_lo vdd vss sum_copy
.ends idle_stage

* Six more channels, enabled
xother1 line_hi line_lo vdd vss idle_stage
xother2 line_hi line_lo vdd vss idle_stage
xother3 line_hi line_lo vdd vss idle_stage
xother4 line_hi line_lo vdd vss idle_stage
xother5 line_hi line_lo vdd vss idle_stage
xother6 line_hi line_lo vdd vss idle_stage

* Line wires
cline_hi line_hi vss {cline}
cline_lo line_lo vss {cline}

* Summing amplifier, its outputs on the pixel's output wires
isum_bias vdd sum_bias 10u
xsummer line_hi line_lo out_hi out_lo vref sum_bias vdd vss sum_amp
cout_hi out_hi 0 200f
cout_lo out_lo 0 200f
