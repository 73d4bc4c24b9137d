# ingtot

ingtot is a one-channel SiPM readout hard macro on SKY130 for the channel array of a
Cherenkov-camera ASIC. The anode current enters a low-impedance current conveyor with a double
feedback loop, is copied at half scale, shaped by a current-mode pole-zero canceller, turned into a
voltage by a resistive-feedback transimpedance amplifier (TIA) and compared with a threshold pin.
The comparator output is a time-over-threshold (TOT) pulse. Every block is hand-written SPICE on
the kit's devices (sky130_fd_pr) and runs in ngspice.

```
 vref ---------------------------+
                                 v
 sensor    +---------------- lf_ota -> follower -> Rg --+
 100 pF || |                 (senses in)                |  booster gate DC
 i(t) ---[in]--+-- MCG (LVT PMOS common gate) --> copy_mirror --> pz_filter --> tia --+--> discriminator --> tot_out
           |   |     ^ gate                       (copy node n)   (R1||C1, R2)        |        ^
           |   +-Cc--+-> MB booster (CS) ---------+                                   +--> tia_out  vth
 test_in --[test_inject] (test_en)              pz_en -> canceller bypass
 bias_gen: constant-gm reference with start-up, four 10 uA legs and the buffered vcm
```

The front end follows MUSIC: An 8 channel readout ASIC for SiPM arrays, section 2.1 (Input
current stage). The booster MB has its source at vss and is AC-coupled to `in` through Cc, so the
input impedance is 1/(gm_MCG (1 + A_B)) above the 100 kHz handover. Below it, the low-frequency
amplifier holds `in` at vref through the follower and Rg, and sinks the dark current through MCG.
The canceller passes k = 0.08 of the DC and all of the fast current, with its zero at 60 ns.

## Ports

| port | kind | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | SiPM anode, DC current into the macro, sensor 68 to 220 pF |
| vref | analog input | anode DC reference, 1.1 V |
| vth | analog input | threshold, set relative to the measured tia_out baseline |
| test_in, test_en | analog, 1.8 V logic | injection step and its switch enable |
| pz_en | 1.8 V logic | 1 = pole-zero cancellation on, 0 = bypass |
| tia_out | analog output | transimpedance output, baseline near 0.68 V |
| tot_out | 1.8 V logic output | TOT pulse, drives one sky130_fd_sc_hd__buf_2 and 50 fF |

## Results

All figures come from one run of `signoff run signoff/ingtot.toml` on this tree, on the schematic
(no layout is extracted yet), with the kit's tt, ss and ff sections and res and cap moved with
them. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, -40 C).

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| zin_10meg (ohm) | at most 40 | 34.6 | 28.9 | 28.8 | 39.6 |
| pm_booster (deg) | at least 55 | 86.3 | 80.5 | 76.6 | 92.5 |
| pm_lf (deg) | at least 55 | 67.9 | 83.9 | 79.6 | 63.4 |
| pm_tia (deg) | at least 55 | 87.5 | 95.4 | 98.6 | 81.0 |
| startup | 1 | 1 | 1 | 1 | 1 |
| fwhm_1pe (ns) | at most 15 | 11.7 | 12.8 | 13.0 | 10.2 |
| noise_ratio | at most 0.1 | 0.096 | 0.084 | 0.085 | 0.095 |
| noise_ratio_stretch | at most 0.05 | 0.096 | 0.084 | 0.085 | 0.095 |
| function_tt, function_all | 1 | 1 | 1 | 1 | 1 |
| yield_1pe, 40 samples | at least 0.975 | | 1.0 | | |
| tot_inject_10pe (%) | at most 15 | 1.2 | 5.4 | 5.4 | 8.3 |
| power_tt (mW) | at most 4 | 2.11 | | | |
| model_tot (%) | at most 10 | not built | | | |
| zin_peak (ohm) | at most 40 | 34.7 | 31.8 | 33.6 | 39.6 |
| pm_booster_68p (deg) | at least 55 | 82.8 | 75.3 | 70.5 | 91.2 |
| function_bypass | 1 | 1 | 1 | 1 | 1 |
| function_dark | 1 | 1 | 1 | 1 | 1 |
| anode_error_dark (mV) | at most 10 | 4.7 | 19.7 | 13.6 | 1.2 |
| baseline_shift_dark (mV/uA) | at most 3 | 2.18 | 2.38 | 2.43 | 1.90 |
| startup_slow_ramp, startup_release | 1 | 1 | 1 | 1 | 1 |

The rows from zin_peak down are the project's own. The tia_out baseline moves by about 2.2 mV for
each microampere of dark current, and the threshold must follow it. Unmet rows and unbuilt parts
are listed, with their reasons, in `signoff/pending`, which CI prints.

## Use

You need ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with venv, and `signoff`, the
project's sign-off command (installed on the machine, read `signoff help`). Only a last line of
SIGNOFF PASS from `signoff run` is signed off. While rows stand in `signoff/pending` the run ends
in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | runs the readout bench at tt and prints its figures |
| `make sim BENCH=pulse CORNER=ss_cold` | runs one bench at one corner |
| `make op` | prints ID, gm/ID, vds - vdsat and the region of every MOS of the front end and the TIA, and the front-end node voltages, at the five corners without and with 100 uA of dark current |
| `make crossings` | runs the shortest bench of each block, as listed in `CROSSING_BENCHES`, at the four corner crossings outside CI and writes `doc/crossings.rst` |
| `make check` | builds the Python environment, runs the measurement tests and `signoff run` on each configuration in `signoff/` |

`make check` is the test command that CI runs.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file; `ingtot.spice` is the top level and is included by the benches |
| benches/ | ngspice decks, one a bench, with `channel.inc` and `loops.inc` as fixtures |
| meas/ | waveform measurements (FWHM, TOT, phase margin from a Middlebrook double injection) run after the decks |
| tests/ | pytest tests of the measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| sweeps/ | configurations run outside CI, for the operating-point print and the corner crossings |
| doc/ | the design review, the design failures and the generated corner-crossing table |
