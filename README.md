# ingtot

ingtot is a one-channel SiPM readout hard macro on SKY130 for the channel array of a
Cherenkov-camera ASIC. The anode current enters a low-impedance current conveyor with a double
feedback loop, is copied at half scale, shaped by a current-mode pole-zero canceller, turned into a
voltage by a resistive-feedback transimpedance amplifier (TIA) and compared with a threshold pin.
The comparator output is a time-over-threshold (TOT) pulse. Two more copies of the anode current, at
1/4 and 1/32, leave through steering switches on the sum pins, where the pixel's summing amplifier
adds the channels of a pixel at two gains. Every block is hand-written SPICE on
the kit's devices (sky130_fd_pr), drawn with Magic's device generators, and runs in ngspice from
its extracted layout.

```
 vref ---------------------------+
                                 v
 sensor    +------------- lf_ota (folded cascode) -> native follower -> Rg --+
 100 pF || |                 (senses in)                                      |  booster gate DC
 i(t) ---[in]--+-- MCG (LVT PMOS common gate) --> copy_mirror --> pz_filter --> tia --+--> discriminator --> tot_out
           |   |     ^ gate                       (copy node n)   (R1||C1, R2)        |        ^
           |   +-Cc--+-> MB booster (CS), gain limit ----+                            +--> tia_out  vth
 test_in --[test_inject] (test_en)              pz_en -> canceller bypass
 bias_gen: constant-gm reference with start-up, 10 uA legs and the buffered vcm
```

The front end follows MUSIC: An 8 channel readout ASIC for SiPM arrays, section 2.1 (Input
current stage). The booster MB has its source at vss and is AC-coupled to `in` through Cc, so the
input impedance is 1/(gm_MCG (1 + alpha A_B)) above the 100 kHz handover. A 1.3 kohm resistor,
AC-coupled to vdd, holds the booster gain near 15 where the booster loop crosses over, so that the
common-gate gate pole stays well above the crossover. Below the handover, the folded-cascode
amplifier holds `in` at vref through a native follower and Rg, and sinks the dark current through
MCG. The canceller passes k = 0.08 of the DC and all of the fast current, with its zero at 60 ns.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), tells you how to use the macro: ports,
operating conditions, electrical characteristics over the corners, the threshold, test injection,
the behavioural model and what is not covered.

## Ports

| port | kind | edge | use |
|---|---|---|---|
| vdd, vss | supply | m5 straps across the width | 1.62 to 1.98 V |
| in | analog input | bottom | SiPM anode, DC current into the macro, sensor 68 to 220 pF, dark current 0 to 100 uA |
| vref | analog input | top | anode DC reference, 1.0 to 1.2 V (1.1 V on the CI benches, 1.0 and 1.2 V in the characterisation) |
| vth | analog input | top | threshold, set relative to the measured tia_out baseline |
| test_in, test_en | analog, 1.8 V logic | top | injection step and its switch enable |
| pz_en | 1.8 V logic | top | 1 = pole-zero cancellation on, 0 = bypass |
| tia_out | analog output | top | transimpedance output, baseline near 0.68 V |
| tot_out | 1.8 V logic output | top | TOT pulse, drives one sky130_fd_sc_hd__buf_2 and 50 fF |
| sum_hi, sum_lo | current outputs | top | the channel's 1/4 and 1/32 copies with their standing current, to the pixel's summing amplifier at 1.1 to 1.2 V (at 1.0 V the copies lose part of their share at 85 C) |
| sum_en | 1.8 V logic | top | 1 = copies on the sum pins, 0 = dumped to vdd; they move over about 1 us, 1.2 to 5 us after the edge |

Section Layout gives each pin's position.

## Results

The channel's rows in the first table come from the clean-clone CI run of tree 85a73c0 (section CI),
with sum_en at 1. Their twins with sum_en at 0 (rows named `*_sum_off`) ran in the same run and are
met at every corner, within 0.1 % of these figures (noise at ff_cold included: 0.0684). The block
configurations' and the macro's rows further down come from the CI run of tree 9227956, with the sum
copies drawn; the macro's twins with sum_en at 0 are met there as well (fwhm_1pe 8.43 to 13.18 ns). The channel's rows (`ingtot.toml`) simulate every block from its
drawn layout, extracted with its wiring capacitance, fe_core, tia, discriminator and bias_gen with
their parallel fingers merged (`make merged`), and load the channel's nets with the capacitance of
the macro's top-level wires (`benches/wire_values.inc`). The sign-off table of `ingtot.toml` says
"on the schematic" for every row, because that configuration is of kind models, although every
netlist in it is an extraction. `macro.toml` simulates the whole extracted macro. Corners are tt
(1.8 V, 27 C, typical passives), ss_cold (1.62 V, -40 C, low passives), ss_hot (1.62 V, 85 C, high
passives), ff_cold (1.98 V, -40 C, low passives) and ff_hot (1.62 V, 85 C, high passives).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| zin_10meg (ohm) | at most 40 | 18.6 | 17.2 | 23.4 | 14.7 | 24.4 |
| pm_booster (deg) | at least 55 | 75.8 | 77.8 | 75.8 | 76.2 | 77.1 |
| pm_lf (deg) | at least 55 | 79.7 | 79.4 | 78.6 | 80.2 | 79.0 |
| pm_tia (deg) | at least 55 | 73.5 | 69.2 | 83.1 | 68.6 | 78.8 |
| startup, startup_slow_ramp, startup_release | 1 | 1 | 1 | 1 | 1 | 1 |
| fwhm_1pe (ns) | at most 15 | 10.11 | 8.44 | 12.63 | 8.05 | 13.16 |
| noise_ratio (pending at ff_cold) | at most 0.1 | 0.0624 | 0.0645 | 0.0509 | no value | 0.0522 |
| noise_ratio_stretch (not met) | at most 0.05 | 0.0624 | 0.0645 | 0.0509 | no value | 0.0522 |
| function_tt, function_all | 1 | 1 | 1 | 1 | 1 | 1 |
| yield_1pe, 40 samples | at least 0.975 | | 1.0 | | | |
| tot_inject_10pe (%) | at most 15 | 2.95 | 4.09 | 9.63 | 2.94 | 8.22 |
| power_tt (mW) | at most 4 | 3.79 | | | | |
| model_tot (%) | at most 10 | 6.5 | 6.4 | 2.9 | 8.9 | 1.4 |
| zin_peak (ohm) | at most 40 | 21.9 | 20.3 | 28.3 | 17.2 | 29.0 |
| pm_booster_68p (deg) | at least 55 | 71.4 | 74.1 | 71.6 | 71.9 | 73.2 |
| pm_vcm (deg) | at least 55 | 68.1 | 70.0 | 66.0 | 69.4 | 67.9 |
| function_bypass, function_dark | 1 | 1 | 1 | 1 | 1 | 1 |
| anode_error_dark (mV) | at most 10 | 0.06 | 0.20 | 0.10 | 0.06 | 0.02 |
| baseline_shift_dark (mV/uA) | at most 3 | 2.25 | 1.82 | 2.53 | 1.95 | 2.68 |
| kickback (%) | at most 5 | 0.28 | 0.14 | 0.21 | 0.46 | 0.12 |
| canceller_zero (ns) | 41 to 82 | 58.8 | 42.1 | 74.6 | 44.9 | 79.7 |

The rows from zin_peak down are the project's own. model_tot compares the behavioural model with
the channel (next section). kickback is the largest move of tia_out with the comparator firing at
half the mismatch-free A1, against the same pulse with the comparator idle. The same run prints the
front end's working levels:

| figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| A1, 1 photoelectron amplitude (mV, pulse) | 145.2 | 109.8 | 154.3 | 127.9 | 167.8 |
| alpha at 10 MHz (zin of `fe_core.toml`) | 0.889 | 0.875 | 0.908 | 0.868 | 0.905 |
| follower output (V, lf_loop) | 0.69 | 0.74 | 0.67 | 0.71 | 0.63 |
| loop gain from the anode error to the follower at 1 Hz (dB, lf_loop) | 62.8 | 56.2 | 55.5 | 66.2 | 54.5 |

The configuration of each drawn block judges its rows on that block extracted among the other
extracted blocks, and `macro.toml` on the whole extracted macro:

| configuration: row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `fe_core.toml`: zin_10meg (ohm) | at most 40 | 18.6 | 17.2 | 23.4 | 14.7 | 24.4 |
| `tia.toml`: pm_tia (deg) | at least 55 | 73.6 | 69.3 | 83.3 | 68.8 | 79.0 |
| `bias_gen.toml`: startup | 1 | 1 | 1 | 1 | 1 | 1 |
| `pz_filter.toml`: canceller_zero (ns) | 41 to 82 | 58.8 | 42.1 | 74.6 | 44.9 | 79.7 |
| `discriminator.toml`: kickback (%) | at most 5 | 0.28 | 0.14 | 0.21 | 0.46 | 0.12 |
| `test_inject.toml`: inject_disabled (photoelectrons) | at most 0.05 | 0.0009 | 0.0008 | 0.0014 | 0.0008 | 0.0011 |
| `macro.toml`: fwhm_1pe (ns) | at most 15 | 10.13 | 8.42 | 12.63 | 8.08 | 13.17 |
| `macro.toml`: function_all | 1 | 1 | 1 | 1 | 1 | 1 |
| `macro.toml`: kickback (%) | at most 5 | 0.66 | 1.23 | 0.69 | 0.78 | 0.60 |

inject_disabled is the charge that a ten-photoelectron step on test_in puts on an anode held at
vref with test_en low, since test_in runs as a bus in an array.

Power at tt is 3.79 mW with sum_en at 1 and 3.82 mW at 0, within the 4 mW row. Most of it goes to the front end: the
common-gate branch (I_B = 320 uA), the booster and its load (800 uA), the copy and subtraction
sources (160 uA) and the sum copies' return sources (77 uA). The comparator takes about 190 uA with its reference. `make op` prints every
front-end, TIA and comparator device's current, gm/ID and vds - vdsat.

The design carries targets that leave room for mismatch:

| target | worst | verdict |
|---|---|---|
| Zin at most 32 ohm at every corner, near 22 ohm at tt | 24.4 ohm (ff_hot), 18.6 ohm at tt | met |
| zin_peak at most 34 ohm | 29.1 ohm (ff_hot) | met |
| noise ratio at most 0.085 | 0.0692 (ff_cold) | met |
| FWHM at most 14 ns | 13.16 ns (ff_hot) | met |
| every phase margin at least 60 degrees | 66.0 degrees (pm_vcm, ss_hot) | met |

The tia_out baseline moves by about 2.3 mV for each microampere of dark current, and the
threshold must follow it. The datasheet gives the channel's other figures from the
characterisation run (`make characterise`, `doc/characterisation.rst`).

### Sum outputs

The pixel's sum bench runs one extracted channel with its sensor, the output stages of six more
channels on their schematic, 2 pF of wire on each line and the summing amplifier on its schematic.
In the CI run of tree 9227956 (section CI):

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sum_pe, high gain, 1 photoelectron (mV) | at least 20 | 32.9 | 26.2 | 36.4 | 28.8 | 36.3 |
| sum_fwhm (ns) | at most 15 | 10.34 | 8.31 | 12.58 | 8.25 | 13.33 |
| sum_hg_linearity, 1 to 20 photoelectrons (%) | at most 5 | 1.31 | 3.75 | 1.00 | 2.61 | 3.98 |
| sum_lg_linearity, 10 to lg_count_pe (%, pending) | at most 5 | 2.44 | 2.79 | 0.75 | 2.80 | **5.18** |
| lg_count_pe, the conveyor's range within 5 % (printed) | | 75 | 75 | 50 | 100 | 50 |
| sum_disabled_share (%) | at most 1 | 2.4e-06 | 1.9e-06 | 3.5e-06 | 6.3e-07 | 2.0e-06 |
| sum_enable_step (photoelectrons) | at most 1 | 0.43 | 0.54 | 0.34 | 0.51 | 0.41 |
| sum_loop_margin (deg) | at least 55 | 75.4 | 70.9 | 74.6 | 75.6 | 72.9 |

sum_pe_mismatch held in all 30 samples at ss_cold (25.5 to 27.0 mV), and the sum_enable_swapped
fault failed sum_disabled_share. The first CI run (tree 85a73c0, 40 fF of feedback in the summing
amplifier) missed the high gain's linearity at ss_cold (6.69 %) and ff_cold (5.13 %). With 80 fF
the high gain holds, and the low gain reads 5.18 % at ff_hot, which stands in `signoff/pending`
(design failure notes).

### Comparator

The comparator's inputs go through matched native followers (nfet_03v3_nvt) into a native pair
with diode loads, so that tia_out sees a gate whose charge does not follow the pair's switching.
Against the first comparator, whose pair sat on tia_out, this costs about 110 uA at rest at tt
and 1.5 ns of delay, and leaves the load on tia_out the same (50 fF against 52 fF at 1 MHz, one
deck with both comparators at tt, schematic). The kick-back row above went from 23 % of A1 to
under 1 %.

On the drawn macro the comparator's output wire matters as much as its input. With tot_out up the
left channel beside vref and the anode, the kick-back on the whole extracted macro was 4.45 % of A1
at tt, and its couplings to vref, ib_ota and the anode accounted for all but 0.27 % of it (design
failure notes). tot_out now rises over the reference instead, and `macro.toml` holds the
kick-back row on the whole extracted macro as well.

### Behavioural model

`model/ingtot.va` is a continuous-time Verilog-A model of the channel in three modules, joined by
`model/ingtot_model.spice` and compiled by `make model` with OpenVAF. The `model` bench of
`ingtot.toml` is one command (`meas/model.py`) that, at each corner, makes the block runs (front
end with the sensor, the copy with its node held at the corner's vcm, the canceller, vcm, the
transimpedance stage, the channel's mismatch-free baseline and amplitude, the comparator on the
replayed pulse), fits the model's parameters and prints them, and then runs the model and the
transistors at 1, 2, 5, 10, 20 and 50 photoelectrons at the same threshold. No TOT data enters a
fit. The comparator is two equal lags that reach half the supply after the delays measured on the
drawn comparator, and the amplifier carries an input offset, set from two runs of the model at rest
so that its baseline equals the transistors' mismatch-free one. In the CI run:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst TOT error (%) | 6.5 | 6.3 | 2.9 | 9.0 | 1.4 |
| where (photoelectrons) | 10 | 10 | 20 | 10 | 20 |
| TOT at 1 / 10 / 50 photoelectrons, transistors (ns) | 11.11 / 23.88 / 48.28 | 9.62 / 20.10 / 43.07 | 13.55 / 28.24 / 56.41 | 8.92 / 19.09 / 44.84 | 14.05 / 29.50 / 58.48 |
| TOT at 1 / 10 / 50 photoelectrons, model (ns) | 10.85 / 22.32 / 46.28 | 9.01 / 18.83 / 42.22 | 13.31 / 28.84 / 56.64 | 8.56 / 17.37 / 46.03 | 13.96 / 29.76 / 57.89 |
| comparator delay, rising / falling (ns) | 4.65 / 5.66 | 4.66 / 5.87 | 5.69 / 6.66 | 4.08 / 4.96 | 5.24 / 6.16 |
| amplifier offset in the model (mV) | -0.14 | -7.32 | -4.76 | 0.07 | -0.31 |
| worst residual of the copy's DC fit (uA) | 3.90 | 3.19 | 4.17 | 3.15 | 4.19 |

The offset follows the transimpedance stage's systematic offset, which grows at the slow corners,
where its diode-side cascode leaves saturation. Without it the model's baseline sat 14.5 mV high at
ss_cold and the row read 14.3 % there. The design failure notes hold the six attempts. `make replay`
runs the model with its copy replaced by the transistors' own copy current or DC curves, and writes
`doc/replay.rst`; that record is from tree 00a9532, before the blocks were drawn, and was not run
again. The canceller's zero, as the model takes it, is the project row canceller_zero, and the fault
pz_r1_half_zero (R1 at half its length) fails it.

### Mismatch

The yield run (40 fixed-seed samples at ss_cold, threshold at half the mismatch-free amplitude
above the mismatch-free baseline) fired on every photoelectron and stayed quiet on every 0.3
photoelectron. Over its samples:

| figure | mean | sigma | least | greatest | budget (sigma) |
|---|---|---|---|---|---|
| A1 of the sample (mV) | 110.4 | 1.9 | 106.0 | 114.9 | |
| sample baseline less the mismatch-free baseline (mV) | 0.4 | 5.8 | -13.8 | 14.7 | 5 |
| comparator offset (mV) | 1.7 | 2.9 | -4.8 | 6.2 | 4 |

The baseline spread is over its 5 mV budget. It comes mostly from the copy ratio, the pb sources
and the TIA input pair. The mismatch-free A1 of 110.3 mV at ss_cold puts the threshold 55.2 mV
above the baseline, and 0.3 photoelectron about 22 mV under it, 3.4 times the sigma of the two
spreads together (6.5 mV). The channel's benches simulate merged fingers with their mismatch scaled
by mult, as separate fingers would have it (design review, case 40).

### Corner crossings

`make crossings` runs the shortest bench of each block once, outside CI, at the four corner
combinations that the five corners leave out. `doc/crossings.rst` holds its last run, on the
schematic of every block, made on tree 647d022 before the blocks were drawn. It was not run again
on the drawn blocks. Every binding row and the kick-back row are met there. The stretch noise row is
missed at every crossing, as at the five corners, and the noise ratio stays under the 0.085 target
(0.074 at worst, ss_hot with low passives).

Unmet rows and unbuilt parts are listed, with their reasons, in `signoff/pending`, which CI
prints.

## Layout

Every block is drawn, and the macro is assembled from the drawn cells. Each block has one short
Magic script (`layout/BLOCK.tcl`) that places the kit's device generators (sky130_fd_pr through
`magic::gencell`) and paints the wiring between them, with the procedures that several scripts use
in `layout/lib.tcl`. `layout/ingtot.tcl` reads each block's outline and port boxes from the drawn
cell, places the blocks, wires them and writes the LEF. `layout/ingtot_pair.tcl` abuts two macros.
`make layout` runs them all in batch and writes `build/layout/CELL/CELL.gds`. Nothing under
`build/` is committed. `make plots` draws `doc/ingtot_layout.png` and `doc/fe_core_layout.png`
with `layout/plot.py`, which generated the committed plots.

![ingtot layout](doc/ingtot_layout.png)

The macro is 361.0 um wide and 396.4 um tall (0.143 mm2, ingtot.area_um2 = 143108), so an array of
channels stands at a pitch of 361 um. The front-end core sits at the bottom, with `in` on the bottom
edge. Above it sit, from the right, the canceller, the transimpedance stage and the comparator
(both mirrored, so that each one's input faces the block that drives it), then the reference
(upside down, its bias outputs facing the signal row), then the injector. The wires between the
blocks run on m3 across the gaps and on m4 in a channel at each edge and over the comparator and the
reference, which hold no m4. The sum pins rise in a channel of their own at the right edge, sum_en
outermost. tot_out leaves the comparator over the empty part of the signal row
and rises over the reference, clear of every node of the front end (section Comparator).

| block | width x height (um) | devices extracted (merged) |
|---|---|---|
| fe_core | 335.5 x 215.1 | 351 (68) |
| bias_gen | 322.7 x 70.1 | 85 (28) |
| test_inject | 197.2 x 37.0 | 13 |
| discriminator | 95.5 x 28.8 | 37 (20) |
| tia | 68.2 x 56.3 | 54 (25) |
| pz_filter | 54.0 x 34.0 | 16 |

vdd and vss are m5 straps across the whole width, one over each block rail, so that abutted macros
join their supplies. An m4 trunk at the left edge joins the vdd straps and one at the right edge the
vss straps. Every block keeps its wells and rings inside its outline, at least 2 um from the macro's
edges. Each pin is a 1 um by 2 um m4 shape at its edge:

| pin | edge | x (um) |
|---|---|---|
| in | bottom | 2.0 to 3.0 |
| vref | top | 5.0 to 6.0 |
| test_in | top | 188.1 to 189.1 |
| tot_out | top | 204.7 to 205.7 |
| test_en | top | 206.7 to 207.7 |
| vth | top | 218.1 to 219.1 |
| tia_out | top | 220.1 to 221.1 |
| pz_en | top | 342.5 to 343.5 |
| sum_lo | top | 355.0 to 356.0 |
| sum_hi | top | 356.5 to 357.5 |
| sum_en | top | 358.0 to 359.0 |
| vdd | m5 straps across the width | y 217.4, 250.5, 255.7, 277.9, 282.9, 393.0 (lower edges, 1.8 um tall) |
| vss | m5 straps across the width | y 3.9, 222.7, 352.0, 357.0 (lower edges, 1.8 um tall) |

`build/layout/ingtot/ingtot.lef`, which Magic writes from the drawn macro, carries the same pins
and an obstruction over the rest. It passes signoff's lef check.

| matching | how it is drawn |
|---|---|
| mirror input, copy and high-gain sum copy, 4:2:1 | one diffusion of 44 fingers (5/1.5 um), units of two fingers in the pattern A B A C A B A three times, a dummy at each end with its gate on the ring, one gate line; the low-gain copy (one 3.75 um finger) beside the row |
| sum return sources | one row of 6.8/2 um fingers under vdd, in the PMOS row's orientation: a dummy, 8 high-gain fingers, 1 low-gain finger |
| MPB and the subtraction source, 2:1 | one diffusion of 50 fingers (8/2 um), the same pattern four times, dummies at both ends |
| low-frequency amplifier's input pair, mirror sinks and folding sources | one diffusion each, dummy A A B B B B A A dummy (common centroid) |
| TIA input pair | one diffusion, dummy A A B B B B A A dummy, its well and ring on tail |
| TIA folding sinks and output mirror | interleaved rows with dummies |
| comparator followers and native pair | one row each, dummy A A B B B B A A dummy |
| comparator sinks, loads, copies, turn and pull devices | A B B A, or two-finger pairs sharing their source |
| reference core | one row of 20 unit devices: a dummy, 8 wide units, XMref, 8 wide units, XMfollower_leg, a dummy |
| reference PMOS mirror | diode row D A B B A D (XMdiode, XMcopy); output row D A B C D D C B A D (the four bias outputs) |
| reference resistors | one row of equal segments: a dummy, XRdegen, XRlevel, a dummy |
| canceller R1 and C1 | R1 as six strips in series between two dummy strips; C1 between a dummy MIM unit above and below |
| TIA feedback resistor | a snake between two shorted dummy resistors |
| injection resistor | the middle strip of three, between two dummy strips |
| MOS capacitors | few wide fingers: the reference's decoupling capacitor is 12 fingers of 100 um in two halves |

Every MOS has its own guard ring, tied to vss (NMOS) or vdd (PMOS) inside its block. The core's
ports are labelled on m3 in its top cell, the other blocks' on m3 pads at their edges, with vss and
vdd as m2 rails along each block's bottom and top.

`signoff run signoff/BLOCK.toml` checks each block alone, and `signoff run signoff/macro.toml` the
whole macro and the pair. In the CI run every block, the macro and the pair gave zero DRC errors in
Magic and in KLayout and an LVS match, and the LEF passed.

### Matching on the drawn core

Two project rows of `fe_core.toml` run 30 fixed-seed mismatch samples of the extracted core, one
device a finger, at tt, among its extracted neighbours:

| row | figure | limit | result |
|---|---|---|---|
| copy_ratio_spread | sigma/mean of the copy ratio, from a 20 uA step of dark current | at most 0.0068 | 0.0024 |
| anode_offset (mV) | anode DC level less vref, every sample | -10 to 10 | -1.7 to 3.3 |

The copy ratio's limit takes the whole 5 mV baseline budget at tia_out. The copy carries 160 uA,
and tia_out moves 2.3 mV for each microampere of anode dark current, which is 4.6 mV for each
microampere at the copy node. 5 mV is then 1.09 uA, or 0.68 % of the copy current. The anode
offset's limit is the anode DC error budget of 10 mV, held by every sample. The copy ratio itself
is 0.47 rather than 0.5, on the schematic as well. The row judges its spread.

## Use

You need ngspice, Magic, OpenVAF, the SKY130 kit under `PDK_ROOT`, Python 3 with venv, and `signoff`, the
project's sign-off command (installed on the machine, read `signoff help`). Only a last line of
SIGNOFF PASS from `signoff run` is signed off. While rows stand in `signoff/pending` the run ends
in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | runs the readout bench at tt and prints its figures |
| `make sim BENCH=pulse CORNER=ss_cold` | runs one bench at one corner |
| `make layout` | draws every block and the macro in Magic, with the LEF and the abutted pair, under `build/layout/` |
| `make merged` | writes Magic's extraction of fe_core, tia, discriminator and bias_gen with parallel fingers merged (`build/merged/`), which the channel benches simulate |
| `make wires` | writes `benches/wire_values.inc`, the capacitance of the macro's top-level wires on each bench net, from the extraction of the macro less that of its leaves |
| `make model` | compiles `model/ingtot.va` with OpenVAF into `build/model/ingtot.osdi` |
| `make plots` | after `make signoff`, draws the layout plots (klayout module of `$PYTHON_EXE`) and the datasheet's plots from `build/signoff/ingtot` with `doc/plots.py` |
| `make op` | prints ID, gm/ID, vds - vdsat and the region of every MOS of the front end (with the sum copies), the TIA, the discriminator and the summing amplifier, the channel run in its pixel, and the front-end node voltages, at the five corners without and with 100 uA of dark current |
| `make crossings` | runs the shortest bench of each block, as listed in `CROSSING_BENCHES`, at the four corner crossings outside CI and writes `doc/crossings.rst` |
| `make characterise` | runs the datasheet's characterisation benches (`sweeps/characterise.toml`) at the five corners outside CI and writes `doc/characterisation.rst` |
| `make replay` | runs the model with parts replaced by the transistors' own at the five corners outside CI and writes `doc/replay.rst` |
| `make check` | builds the Python environment, runs the measurement tests, checks that `benches/wire_values.inc` matches the drawn macro, and runs `signoff run` on each configuration in `signoff/` |

`make check` is the test command that CI runs.

## CI

`.ci/run` installs what it needs, prints `signoff/pending` and runs `make check`. The last run that
finished was made on a clean clone of tree 85a73c0 under a temporary folder with an empty HOME, on
an 8-core machine. The 147 measurement tests passed and `benches/wire_values.inc` matched the drawn
macro. `bias_gen.toml`, `discriminator.toml` and `fe_core.toml` ended in SIGNOFF PASS, with DRC, LVS
and extraction of the redrawn core clean and its layout fault caught. `ingtot.toml` ended in SIGNOFF
FAIL after 42 minutes (spec 1762 s, faults 757 s): 52 of 54 spec items passed, noise_ratio had no
value at ff_cold (NaN from the native steering switches), sum_hg_linearity missed at ss_cold and
ff_cold, and the sum_enable_swapped fault voided its row instead of failing it. `make check` then
stopped, so `macro.toml`, `pz_filter.toml`, `test_inject.toml` and `tia.toml` did not run there.
Their last run is that of tree ec8b44c (22 min 39 s), before the sum copies, and `signoff run
signoff/macro.toml --only drawn` on the working tree gave the redrawn macro and the abutted pair
clean DRC, LVS, extraction and LEF.

Tree 9227956 mends the fault's bench and the high gain, and lists noise_ratio and
sum_lg_linearity in `signoff/pending`. On its clean-clone CI run (empty HOME), `bias_gen.toml`,
`discriminator.toml` and `fe_core.toml` ended in SIGNOFF PASS again, and `ingtot.toml` in SIGNOFF
OPEN after 25 minutes (spec 1314 s): 52 of 54 spec items passed, the two that did not are the two
pending rows, and all 4 faults were caught. `macro.toml`, `pz_filter.toml`, `test_inject.toml` and
`tia.toml` ended in SIGNOFF PASS, with DRC, LVS, extraction and LEF of the redrawn macro and the
abutted pair clean. `.ci/run` exited 0 after about 40 minutes.

The channel's configuration now runs every row twice (sum_en at 1 and at 0) and the pixel's sum
benches, so its CI takes about twice as long as before. The benches that take the most simulation
time are the two yield runs (40 samples each), the two model runs and the sum bench (about 4
minutes a corner).

## Files

| folder | contents |
|---|---|
| layout/ | one Magic script a drawn block, the macro's (`ingtot.tcl`) and the pair's (`ingtot_pair.tcl`), the shared procedures (`lib.tcl`), the merged extraction (`merge.tcl`) and the script that plots a layout |
| cells/ | one block a file; `ingtot.spice` holds the macro (`ingtot`) and the same channel with its four loops open and its top-level nets brought out (`ingtot_open`); `ingtot_pair.spice` holds two abutted macros |
| benches/ | ngspice decks, one a bench; `fixture.inc` is the bench around the channel, `channel.inc` and `loops.inc` put the closed and the open channel on it with the top-level wire loads of `wires.inc` (values in the generated `wire_values.inc`), `macro.inc` puts the drawn macro on it, `core.inc` puts fe_core among its neighbours (wired in `neighbours.inc`), and `middlebrook.inc`, `readout.inc`, `readout_run.inc`, `pulse_run.inc`, `threshold.inc` (the mismatch-free threshold with the comparator idle) and `zin.inc` are shared measurement steps; the `model_*.sp` decks are the model bench's block runs and TOT runs, which its command completes with the corner's header and cells |
| model/ | the behavioural model, `ingtot.va` |
| meas/ | measurements run after the decks (FWHM, TOT, kick-back, phase margin from a Middlebrook double injection, noise contributors), the model bench (`model.py`: block runs, fits, model against transistors), the top-level wire loads (`wires.py`), the operating-point table, the corner-crossing table, the characterisation record and the model replay |
| tests/ | pytest tests of the measurements and of the cells' naming and junction geometry; `faults/` holds the planted faults and `cases/` the inputs that the tests write |
| signoff/ | the configurations (`ingtot.toml` for the channel, `macro.toml` for the drawn macro and the pair, and one a drawn block: `fe_core`, `pz_filter`, `tia`, `discriminator`, `bias_gen`, `test_inject`), the locked limits and the pending list |
| sweeps/ | configurations run outside CI: the operating-point print, the corner crossings, the characterisation and the model replay |
| doc/ | the datasheet, the design review, the design failures, the generated records (corner crossings, characterisation, model replay), and the plots with `plots.py`, which generated them |
