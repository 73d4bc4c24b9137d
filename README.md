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

Every figure below comes from one run of `signoff run signoff/ingtot.toml` on this tree (the CI
run below), on the schematic (no layout is extracted yet). Corners are tt (1.8 V, 27 C, typical
passives), ss_cold (1.62 V, -40 C, low passives), ss_hot (1.62 V, 85 C, high passives), ff_cold
(1.98 V, -40 C, low passives) and ff_hot (1.62 V, 85 C, high passives).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| zin_10meg (ohm) | at most 40 | 17.7 | 16.2 | 22.2 | 14.0 | 23.4 |
| pm_booster (deg) | at least 55 | 77.9 | 79.6 | 77.8 | 78.6 | 79.2 |
| pm_lf (deg) | at least 55 | 81.9 | 81.9 | 80.7 | 82.7 | 81.1 |
| pm_tia (deg) | at least 55 | 81.6 | 77.3 | 91.6 | 75.5 | 87.0 |
| startup, startup_slow_ramp, startup_release | 1 | 1 | 1 | 1 | 1 | 1 |
| fwhm_1pe (ns) | at most 15 | 11.52 | 8.89 | 13.93 | 8.39 | 13.50 |
| noise_ratio | at most 0.1 | 0.0790 | 0.0815 | 0.0630 | 0.0853 | 0.0635 |
| noise_ratio_stretch (not met) | at most 0.05 | 0.0790 | 0.0815 | 0.0630 | 0.0853 | 0.0635 |
| function_tt, function_all | 1 | 1 | 1 | 1 | 1 | 1 |
| yield_1pe, 40 samples | at least 0.975 | | 1.0 | | | |
| tot_inject_10pe (%) | at most 15 | 1.47 | 2.33 | 5.31 | 3.49 | 4.73 |
| power_tt (mW) | at most 4 | 3.43 | | | | |
| model_tot (%) | at most 10 | not built | | | | |
| zin_peak (ohm) | at most 40 | 20.7 | 19.3 | 26.1 | 16.6 | 27.1 |
| pm_booster_68p (deg) | at least 55 | 74.1 | 76.3 | 74.0 | 74.9 | 75.9 |
| pm_vcm (deg) | at least 55 | 69.9 | 72.6 | 68.2 | 71.1 | 70.9 |
| function_bypass, function_dark | 1 | 1 | 1 | 1 | 1 | 1 |
| anode_error_dark (mV) | at most 10 | 0.10 | 0.35 | 0.16 | 0.10 | 0.01 |
| baseline_shift_dark (mV/uA) | at most 3 | 2.25 | 1.83 | 2.52 | 1.95 | 2.66 |

The rows from zin_peak down are the project's own. The same run prints the front end's working
levels:

| figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| alpha at 10 MHz (zin) | 0.917 | 0.911 | 0.929 | 0.905 | 0.926 |
| OTA output (V, lf_loop) | 0.84 | 0.99 | 0.81 | 0.88 | 0.70 |
| OTA gain at 1 Hz (dB, lf_loop) | 58.9 | 52.2 | 51.1 | 62.2 | 50.6 |

Power is 3.43 mW at tt, within the 4 mW row. Most of it goes to the front end: the common-gate
branch (I_B = 320 uA), the booster and its load (800 uA) and the copy and subtraction sources
(160 uA). `make op` prints every front-end and TIA device's current, gm/ID and vds - vdsat.

The schematic carries targets that leave room for extraction and mismatch. All but one are met.

| target | worst on the schematic | verdict |
|---|---|---|
| Zin at most 32 ohm at every corner, near 22 ohm at tt | 23.4 ohm (ff_hot), 17.7 ohm at tt | met |
| zin_peak at most 34 ohm | 27.1 ohm (ff_hot) | met |
| noise ratio at most 0.085 | 0.0853 (ff_cold) | missed by 0.0003 |
| FWHM at most 14 ns | 13.93 ns (ss_hot) | met |
| every phase margin at least 60 degrees | 68.2 degrees (pm_vcm, ss_hot) | met |

The noise target and the FWHM target pull against each other through the shaping. Low passives
make the pulse fast at ff_cold, where the noise band is widest, and high passives make it slow at
ss_hot. A slower shaping that meets the noise target at ff_cold takes ss_hot over 14 ns.

The tia_out baseline moves by about 2.3 mV for each microampere of dark current, and the threshold
must follow it.

### Mismatch

The yield run of the same `signoff run` (40 fixed-seed samples at ss_cold, threshold at half the
mismatch-free amplitude above the mismatch-free baseline) fired on every photoelectron and stayed
quiet on every 0.3 photoelectron. Over its samples:

| figure | mean | sigma | least | greatest | budget (sigma) |
|---|---|---|---|---|---|
| sample baseline less the mismatch-free baseline (mV) | -0.2 | 6.1 | -14.5 | 12.3 | 5 |
| comparator offset (mV) | -1.7 | 3.8 | -10.0 | 5.8 | 4 |

The baseline spread is over its 5 mV budget. It comes mostly from the copy ratio, the pb sources
and the TIA input pair. A 1 photoelectron amplitude of 108 mV at ss_cold leaves a quiet margin of
about 21 mV, 3.0 times the sigma of the two spreads together (7.1 mV).

### Corner crossings

`make crossings` runs the shortest bench of each block once, outside CI, at the four corner
combinations that the five corners leave out. `doc/crossings.rst` holds its last run, on the
schematic. Every row is met there, and the noise ratio stays under the schematic target (0.083 at
worst, ss_hot with low passives).

Unmet rows and unbuilt parts are listed, with their reasons, in `signoff/pending`, which CI
prints.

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

## CI

`.ci/run` installs what it needs, prints `signoff/pending` and runs `make check`. On a clean clone
of this tree with an empty HOME it took 5 min 51 s on an 8-core machine, and both configurations
ended in SIGNOFF OPEN with only the items of `signoff/pending` open. The lock comparison read N/A
there, because that clone had no locked copy beside it. The README's figures are those of that run.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file; `ingtot.spice` holds the macro (`ingtot`) and the same channel with its four loops open (`ingtot_open`) |
| benches/ | ngspice decks, one a bench; `fixture.inc` is the bench around the channel, `channel.inc` and `loops.inc` put the closed and the open channel on it, and `middlebrook.inc`, `readout.inc` and `zin.inc` are shared measurement steps |
| meas/ | measurements run after the decks (FWHM, TOT, phase margin from a Middlebrook double injection, noise contributors), the operating-point table and the corner-crossing table |
| tests/ | pytest tests of the measurements and of the cells' naming and junction geometry; `faults/` holds the planted faults and `cases/` the inputs that the tests write |
| signoff/ | the configurations (`ingtot.toml` for the channel, `fe_core.toml` for the front-end core), the locked limits and the pending list |
| sweeps/ | configurations run outside CI, for the operating-point print and the corner crossings |
| doc/ | the design review, the design failures and the generated corner-crossing table |
