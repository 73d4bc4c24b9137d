ingtot datasheet
================

ingtot is one SiPM readout channel, a hard macro on SKY130 at 1.8 V, for the channel array of a
Cherenkov-camera ASIC. You connect a SiPM anode to ``in``. The macro holds the anode at ``vref``,
copies the anode current at half scale, cancels the sensor's 40 ns decay with a current-mode
pole-zero canceller, turns the current into a voltage at ``tia_out`` and compares it with ``vth``.
``tot_out`` is high while ``tia_out`` is above ``vth``. Its width, the time over threshold (TOT),
grows with the number of photoelectrons.

::

   vref ---------------------------+
                                   v
   sensor    +------------- lf_ota (folded cascode) -> native follower -> Rg --+
   68-220 pF |                 (senses in)                                      |  booster gate DC
   i(t) ---[in]--+-- MCG (common gate) --> copy_mirror --> pz_filter --> tia --+--> discriminator --> tot_out
             |   |     ^ gate                (copy node n)  (R1||C1, R2)        |    (followers,     ^
             |   +-Cc--+-> MB booster ----------+                               |     native pair)  vth
             |                                                                  +--> tia_out
   test_in --[test_inject] (test_en)            pz_en -> canceller bypass
   bias_gen: constant-gm reference with start-up, bias legs and the buffered vcm

Two more copies of the anode current, at 1/4 and 1/32, leave on ``sum_hi`` and ``sum_lo``, where
the pixel's summing amplifier adds the channels of a pixel at two gains (section Sum outputs).

Every block is drawn, and the macro is one cell of 361.0 um by 396.4 um with its LEF (section
Layout and abstract).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Edge, x (um)
     - Use
   * - vdd, vss
     - supply
     - m5 straps across the width
     - one domain, 1.62 to 1.98 V
   * - in
     - analog input
     - bottom, 2.0 to 3.0
     - SiPM anode; the anode current flows into the macro
   * - vref
     - analog input
     - top, 5.0 to 6.0
     - anode DC reference, 1.0 to 1.2 V, through up to 1 kohm
   * - vth
     - analog input
     - top, 218.1 to 219.1
     - threshold, set relative to the ``tia_out`` baseline (see below)
   * - test_in, test_en
     - analog, 1.8 V logic
     - top, 188.1 to 189.1 and 206.7 to 207.7
     - injection step and its switch; ``test_en`` = 1 connects the 10 pF injection capacitor
   * - pz_en
     - 1.8 V logic
     - top, 342.5 to 343.5
     - 1 = pole-zero cancellation on, 0 = canceller bypassed
   * - tia_out
     - analog output
     - top, 220.1 to 221.1
     - transimpedance output, a monitor: load it with 100 fF or less
   * - tot_out
     - 1.8 V logic output
     - top, 204.7 to 205.7
     - TOT pulse; drives one sky130_fd_sc_hd__buf_2 input and 50 fF of wire
   * - sum_hi, sum_lo
     - current outputs
     - top, 356.5 to 357.5 and 355.0 to 356.0
     - the channel's 1/4 and 1/32 copies and their standing current, sunk from the pixel's sum
       lines, which the summing amplifier holds at vref: 1.1 to 1.2 V (section Sum outputs)
   * - sum_en
     - 1.8 V logic
     - top, 358.0 to 359.0
     - 1 = copies on the sum pins, 0 = copies dumped to vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - supply
     - 1.62 to 1.98 V
     - the corners run 1.62, 1.8 and 1.98 V
   * - temperature
     - -40 to 85 C
     - the corners run -40, 27 and 85 C
   * - sensor capacitance
     - 68 to 220 pF
     - the booster loop takes its dominant pole from the sensor; a detached sensor is out of range
   * - vref
     - 1.0 to 1.2 V
     - 1.1 V on the CI benches; 1.0 and 1.2 V run in the characterisation
   * - anode dark current
     - 0 to 100 uA
     - 0 and 100 uA on the CI benches; 0, 50 and 100 uA in the characterisation
   * - photoelectron
     - 12 uA peak, 1 ns rise, 40 ns decay
     - the bench's sensor model, 100 pF in parallel with a current source

Where the figures come from
---------------------------

Every figure below names its run. A figure marked *model* comes from the behavioural model.

.. list-table::
   :header-rows: 1

   * - Run
     - What it is, and the view it simulates
   * - CI
     - ``signoff run`` of every configuration in ``signoff/`` in the clean-clone CI runs recorded in
       the README, section CI: the channel's rows from tree 85a73c0, the sum rows from tree
       9227956, and the macro's and the other blocks' rows from tree 9227956 as well. The channel's rows (``ingtot.toml``) simulate every block from its
       extracted layout, with the macro's top-level wires as the loads of ``benches/wires.inc``.
       ``macro.toml`` simulates the whole extracted macro. Each block's own configuration
       simulates that block extracted among the other blocks' schematics and the extracted core.
   * - characterisation
     - ``make characterise`` on tree 7e8e7b5, outside CI, every block from its extracted layout with
       the channel's top-level wire loads; its record is ``doc/characterisation.rst``, with every
       figure at every corner
   * - replay
     - ``make replay`` on tree 00a9532, outside CI, with the core drawn and the other blocks on
       their schematics; its record is ``doc/replay.rst``

The corners are tt (1.8 V, 27 C, typical passives), ss_cold (1.62 V, -40 C, low passives), ss_hot
(1.62 V, 85 C, high passives), ff_cold (1.98 V, -40 C, low passives) and ff_hot (1.62 V, 85 C,
high passives).

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the five corners, with pz_en = 1, vref = 1.1 V, the 100 pF
sensor and no dark current unless a row says otherwise. With a 220 pF sensor the 1 photoelectron
FWHM exceeds 15 ns at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 8 29

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run (bench)
   * - input impedance at 10 MHz, sensor excluded
     - 14.7
     - 18.6
     - 24.4
     - ohm
     - CI (zin)
   * - highest input impedance, 10 kHz to 100 MHz
     - 17.2
     - 22.0
     - 29.1
     - ohm
     - CI (zin)
   * - tia_out baseline
     - 0.634
     - 0.678
     - 0.685
     - V
     - CI (pulse)
   * - 1 photoelectron amplitude A1 at tia_out
     - 110
     - 145
     - 168
     - mV
     - CI (pulse)
   * - 1 photoelectron FWHM
     - 8.05
     - 10.11
     - 13.16
     - ns
     - CI (pulse)
   * - undershoot after 1 photoelectron
     - 2.5
     - 6.3
     - 11.1
     - % of A1
     - CI (pulse)
   * - output noise, 10 kHz to 1 GHz, over A1
     - 0.051
     - 0.063
     - 0.069
     - 
     - CI (noise)
   * - comparator kick-back on tia_out, extracted blocks
     - 0.12
     - 0.28
     - 0.46
     - % of A1
     - CI (kickback)
   * - comparator kick-back on tia_out, extracted macro
     - 0.62
     - 0.68
     - 1.24
     - % of A1
     - CI (kickback of macro.toml)
   * - injected against sensor TOT at 10 photoelectrons
     - 2.87
     - 2.95
     - 9.62
     - %
     - CI (inject)
   * - baseline shift with dark current
     - 1.82
     - 2.25
     - 2.68
     - mV/uA
     - CI (readout_dark)
   * - anode DC error, 100 uA dark current
     - 0.02
     - 0.06
     - 0.20
     - mV
     - CI (readout_dark)
   * - anode offset, 30 mismatch samples at tt
     - -1.7
     - 
     - 3.3
     - mV
     - CI (matching of fe_core.toml)
   * - phase margin, booster loop, 100 pF
     - 75.6
     - 75.6
     - 77.6
     - deg
     - CI (booster_loop)
   * - phase margin, booster loop, 68 pF
     - 71.2
     - 71.2
     - 73.8
     - deg
     - CI (booster_loop)
   * - phase margin, low-frequency loop
     - 78.6
     - 79.7
     - 80.2
     - deg
     - CI (lf_loop)
   * - phase margin, transimpedance loop
     - 68.8
     - 73.6
     - 83.3
     - deg
     - CI (tia_loop)
   * - phase margin, vcm buffer
     - 66.0
     - 68.1
     - 70.0
     - deg
     - CI (vcm_loop)
   * - canceller zero tau1
     - 42.1
     - 58.8
     - 79.7
     - ns
     - CI (canceller: the drawn canceller with the drawn reference)
   * - comparator delay on the 1 photoelectron pulse, rising
     - 4.08
     - 4.65
     - 5.69
     - ns
     - CI (model, the comparator's block run)
   * - comparator delay on the 1 photoelectron pulse, falling
     - 4.96
     - 5.66
     - 6.66
     - ns
     - CI (model, the comparator's block run)
   * - power at rest
     - 
     - 3.65
     - 
     - mW
     - CI (power) at tt
   * - model TOT against transistors, 1 to 50 photoelectrons
     - 1.4
     - 6.5
     - 9.0
     - %
     - CI (model), model against transistors

Supply current at each corner (characterisation, power bench, no light):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - supply current (mA)
     - 2.03
     - 1.98
     - 1.84
     - 2.12
     - 1.82
   * - power (mW)
     - 3.65
     - 3.21
     - 2.99
     - 4.19
     - 2.95

The 4 mW power row applies at tt only. At ff_cold (1.98 V) the macro takes 4.19 mW.

TOT
---

The threshold sits at half the mismatch-free A1 above the baseline. TOT (ns) at each corner
(characterisation, tot bench):

.. list-table::
   :header-rows: 1

   * - Photoelectrons
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1
     - 11.11
     - 9.62
     - 13.55
     - 8.92
     - 14.05
   * - 2
     - 16.11
     - 13.72
     - 18.73
     - 13.21
     - 19.62
   * - 5
     - 20.08
     - 16.92
     - 23.11
     - 16.78
     - 24.00
   * - 10
     - 23.88
     - 20.10
     - 28.25
     - 19.09
     - 29.50
   * - 20
     - 31.17
     - 26.30
     - 37.42
     - 24.34
     - 39.31
   * - 50
     - 48.28
     - 43.07
     - 56.41
     - 44.84
     - 58.48

The rising edge of ``tot_out`` comes 10.22 ns after the sensor pulse starts at 1 photoelectron and
5.70 ns after it at 50 photoelectrons at tt. This time walk is 3.42 to 4.52 ns over the corners
(4.52 ns at tt). The jitter estimate, the output noise over the slope of ``tia_out`` where it
crosses the threshold, is 251 to 301 ps with no dark current (282 ps at tt, characterisation,
dark bench). ``tot_out`` rises in 415 to 617 ps and falls in 350 to 583 ps, 10 to 90 %, into its
load (characterisation, tot bench). These edges are on the extracted blocks without the macro's
``tot_out`` route. On the drawn macro, into the same load, both edges are slower and miss these
figures at the slow and hot corners.

A higher threshold shortens the TOT. At 10 photoelectrons and tt (characterisation,
tot_threshold bench):

.. list-table::
   :header-rows: 1

   * - Threshold above the baseline
     - 0.25 A1
     - 0.5 A1
     - 1 A1
     - 2 A1
     - 4 A1
   * - TOT (ns)
     - 25.77
     - 23.88
     - 20.53
     - 15.84
     - 10.49

Setting the threshold
---------------------

1. With no light and the sensor's dark current flowing, measure the ``tia_out`` baseline. It sits
   between 0.634 and 0.685 V with no dark current and moves by 1.8 to 2.7 mV for each microampere
   of dark current (225 mV at 100 uA at tt), so measure it at the dark current that you will run
   with.
2. Measure A1, the height of a single photoelectron above that baseline.
3. Set ``vth`` to the baseline plus half of A1. The benches do exactly this on the mismatch-free
   channel with the comparator idle, and feed ``vth`` through 1 kohm.

When the dark current changes, set the threshold again. The dark current moves the baseline but
hardly A1 or the pulse width. At tt (characterisation, dark bench, the dark current's shot noise
2 q I_dark included in the noise):

.. list-table::
   :header-rows: 1

   * - Dark current
     - 0 uA
     - 50 uA
     - 100 uA
   * - baseline (V)
     - 0.678
     - 0.792
     - 0.903
   * - A1 (mV)
     - 145.5
     - 146.0
     - 144.4
   * - FWHM (ns)
     - 10.09
     - 9.89
     - 9.73
   * - output noise, 10 kHz to 1 GHz (mV rms)
     - 9.19
     - 9.62
     - 9.80
   * - noise over A1
     - 0.063
     - 0.066
     - 0.068
   * - jitter estimate (ps)
     - 282
     - 286
     - 290

At 100 uA the noise over A1 reaches 0.074 at ff_cold, the worst corner. With the threshold set at
half A1 in each case, the channel fires on 1 photoelectron and stays quiet on 0.3 at 0, 50 and
100 uA and at vref 1.0 and 1.2 V, at every corner (characterisation, readout_range bench).

Mismatch
--------

In the CI run's yield bench, 40 fixed-seed mismatch samples at ss_cold, each with its threshold
at half the mismatch-free A1 above the mismatch-free baseline, every sample fired on 1 photoelectron and stayed quiet on 0.3.

.. list-table::
   :header-rows: 1

   * - Figure, 40 samples at ss_cold
     - Mean
     - Sigma
     - Least
     - Greatest
   * - A1 of the sample (mV)
     - 110.4
     - 1.9
     - 106.0
     - 114.9
   * - sample baseline less the mismatch-free baseline (mV)
     - 0.4
     - 5.8
     - -13.8
     - 14.7
   * - comparator offset (mV)
     - 1.7
     - 2.9
     - -4.8
     - 6.2

Settling
--------

From the characterisation's settling bench (no light, the comparator below its threshold):

- After a 10 us supply ramp from 0, ``tia_out`` stays within 1 mV of its final level from 20.0 to
  27.4 us after the ramp starts (22.4 us at tt), and the anode from 18.3 to 22.8 us.
- ``test_en`` rising or falling moves the ``tia_out`` baseline by less than 0.01 mV, which settles
  within 40 ns.
- ``pz_en`` falling (bypass on) steps the baseline down by 68 to 118 mV (69 mV at tt), settled
  within 30 ns, and ``pz_en`` rising steps it back, within 45 ns. Set the threshold again after
  you change ``pz_en``.

Input impedance
---------------

Zin is the impedance that the sensor sees at ``in``, with the sensor's own admittance removed
(characterisation, zin_phase bench):

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt, magnitude (ohm)
     - tt, phase (deg)
     - magnitude over the corners (ohm)
   * - 10 kHz
     - 0.055
     - 89
     - 0.036 to 0.092
   * - 100 kHz
     - 0.70
     - 97
     - 0.42 to 1.31
   * - 1 MHz
     - 5.7
     - 60
     - 4.0 to 8.5
   * - 10 MHz
     - 18.6
     - 24
     - 14.7 to 24.4
   * - 100 MHz
     - 22.0
     - 21
     - 17.2 to 29.1
   * - 1 GHz
     - 114
     - -16
     - 82 to 117

Below 100 kHz the low-frequency loop holds the anode and Zin is inductive. Above 1 MHz it is the
boosted common gate.

Supply rejection
----------------

Rejection from ``vdd`` to ``tia_out`` (characterisation, psrr bench). A negative figure is gain.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt
     - least over the corners
   * - 1 kHz
     - 30.1 dB
     - 15.0 dB (ss_cold)
   * - 100 kHz
     - 28.4 dB
     - 14.8 dB (ss_cold)
   * - 10 MHz
     - -9.7 dB
     - -14.2 dB (ff_hot)

Supply noise near 10 MHz reaches ``tia_out`` amplified. Above 10 MHz, where the table stops, the
gain keeps growing and peaks below 100 MHz, well above the 10 MHz figure. Keep the supply of the
array quiet from 10 to 100 MHz, most of all near that peak, or decouple it close to the macro.

Sum outputs
-----------

The mirror input drives two more copies, at 1/4 (high gain) and 1/32 (low gain) of the anode
current. A PMOS return from the bias line gives each copy 85 % of its share of I_B, so that about
12 uA (``sum_hi``) and 1.3 uA (``sum_lo``) always flow out of the pin with the signal and a quarter
or a 32nd of the dark current. With ``sum_en`` = 1 each copy's drain sits on its pin through a
native switch. With ``sum_en`` = 0 a second native switch dumps it to vdd, and the mirror input sees
the same load in both states. Every row of the channel is run with ``sum_en`` at 1 and at 0 (rows
named ``*_sum_off``), and is met in both. With the lines at 1.0 V the dump switches conduct at 85 C
and the copies lose part of their share, so use vref of 1.1 V or more with the sum outputs.

Tie the ``sum_hi`` pins of the channels of one pixel together, and the ``sum_lo`` pins, to the two
inputs of one summing amplifier (``cells/sum_amp.spice``, one per pixel, outside the macro, not
drawn). It takes ``vref`` and a 10 uA bias current into its ``ib`` pin, holds each line at
``vref``, absorbs the standing and dark currents of up to seven channels with a DC servo at each
input (12 to 259 uA on the high-gain line), cancels the sensor's decay with the channel's canceller
and turns each line into a positive pulse at ``out_hi`` and ``out_lo`` above a baseline of 0.43 to
0.47 V. Its supply current is 1.1 to 1.4 mA at tt (block run, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - high gain, 1 photoelectron (mV)
     - at least 20
     - 32.9
     - 26.2
     - 36.4
     - 28.8
     - 36.3
   * - FWHM of that pulse (ns)
     - at most 15
     - 10.34
     - 8.31
     - 12.58
     - 8.25
     - 13.33
   * - high-gain linearity, 1 to 20 (%)
     - at most 5
     - 1.31
     - 3.75
     - 1.00
     - 2.61
     - 3.98
   * - low-gain linearity, 10 to lg_count_pe (%)
     - at most 5
     - 2.44
     - 2.79
     - 0.75
     - 2.80
     - 5.18
   * - disabled channel's share (%)
     - under 1
     - 2.4e-06
     - 1.9e-06
     - 3.5e-06
     - 6.3e-07
     - 2.0e-06
   * - step when sum_en changes (photoelectrons)
     - under 1
     - 0.43
     - 0.54
     - 0.34
     - 0.51
     - 0.41
   * - least loop margin of sum_amp (deg)
     - at least 55
     - 75.4
     - 70.9
     - 74.6
     - 75.6
     - 72.9

The low gain reads about 4.2 mV per photoelectron at tt, an eighth of the high gain. Its range,
the count up to which the channel's conveyor carries the peak current within 5 % (lg_count_pe),
is 75 at tt and ss_cold, 50 at ss_hot and ff_hot, and 100 at ff_cold. The high gain held at least
25.5 mV in each of 30 mismatch samples at ss_cold without dark current (sum_pe_mismatch). The low
gain's linearity, 5.18 % at ff_hot, is listed as unmet. The noise row has no value at ff_cold with
``sum_en`` = 1 (see Known weak points).

The figures come from the ``sum`` and ``sum_loop`` benches of the CI run named in section Where the
figures come from: one channel on its extracted layout with its sensor, the output stages of six
more channels on the schematic, each on its own mirror input at rest, 2 pF of wire on each line,
the summing amplifier on the schematic, and 200 fF on each output. Photoelectrons are counted at
the channel's anode. The low gain's range ends where the channel's conveyor stops carrying the
peak current within 5 % (lg_count_pe), which the summing amplifier follows. Above it the pulse is
compressed in the channel, not in the amplifier.

A disabled channel puts nothing measurable on the lines (under 1e-5 % of its share of the anode
charge). When
``sum_en`` changes, a starved inverter ramps the steering gates, so the copy's current moves
between the line and vdd over 0.5 to 1.3 us, 1.2 to 1.5 us after a rising edge and 4.1 to 5.1 us
after a falling one (schematic, tt, ss_cold and ff_cold). The servo follows the ramp, and with 100
uA of dark current on all seven channels the outputs move by less than one photoelectron (row
sum_enable_step). Allow 10 us after ``sum_en`` changes before you read the sum.

Test injection and bypass
-------------------------

With ``test_en`` = 1, a step on ``test_in`` charges the 10 pF injection capacitor into ``in``
through 4 kohm: **50 mV per photoelectron** (0.5 V for 10 photoelectrons). The injected TOT at 10
photoelectrons is within 9.62 % of the sensor's at every corner (CI, row tot_inject_10pe, limit
15 %). Keep ``test_en`` = 0 in use, since the switch then isolates the capacitor.

``pz_en`` = 0 shorts R1 and C1 of the canceller, so that the whole copy current reaches the
transimpedance stage with no cancellation. With no dark current the channel still fires on 1
photoelectron and stays quiet on 0.3 at every corner (CI, row function_bypass). With dark current
the bypassed channel fails, since the whole DC copy reaches the transimpedance stage and its
baseline climbs steeply: with the threshold set at half A1 above the baseline at that dark current,
it fired on 0.3 photoelectron at 20 uA at ff_hot, and at 50 uA it missed a photoelectron. The other
figures are given with ``pz_en`` = 1 only.

Behavioural model
-----------------

``model/ingtot.va`` is a continuous-time Verilog-A model with no events. It is three modules, the
front end, the copy and the back end, joined by the subcircuit ``ingtot_model`` in
``model/ingtot_model.spice`` with the macro's ports less the test and bypass pins: ``in, vref,
vth, tia_out, tot_out, vdd, vss``. ``make model`` compiles it with OpenVAF into
``build/model/ingtot.osdi``. Load that with ``pre_osdi`` in ngspice, include the subcircuit and
give it three model cards, ``ingtot_front_card``, ``ingtot_copy_card`` and ``ingtot_back_card``.
The model bench prints a corner's fitted parameters, and its model decks in the run folder
(``model_1.sp`` and the others under ``spec/model/CORNER``) hold the three cards with those
values.

.. list-table::
   :header-rows: 1

   * - Block
     - What the model holds
     - Block run that gives its parameters
   * - conveyor
     - Zin against vref with the loops' handover, a pole pair on the current
     - front end with the sensor, AC
   * - copy mirror
     - the copy's current against its node voltage over six anode currents, with channel-length
       modulation, its rest current and a charge below its knee
     - copy node held at the corner's vcm, swept in DC and run in AC
   * - canceller
     - R1 || C1 from the copy node to the amplifier input, R2 to vcm, the node's own pole tau2
     - canceller between a current drive and a held input
   * - vcm
     - its output impedance
     - reference, AC
   * - transimpedance stage
     - Rf || Cf, input capacitance, a transconductor with one pole into its output node and an input
       offset, a tanh that stops the push toward the rail
     - two AC runs and a DC run of the stage loaded by the comparator; the offset from the channel's
       mismatch-free baseline and two runs of the model at rest
   * - discriminator
     - tanh about vth, two equal lags that give its rising and falling delays, its kick back into tia_out
     - comparator on the replayed 1 photoelectron pulse

The model bench (``model`` in ``ingtot.toml``) makes these block runs at each corner, fits the
parameters, prints them, and runs the model and the transistors at 1, 2, 5, 10, 20 and 50
photoelectrons at the same threshold. No TOT data enters a fit. Its worst TOT error in the CI run
is 6.5 % at tt, 6.3 % at ss_cold, 2.9 % at ss_hot, 9.0 % at ff_cold and 1.4 % at ff_hot (row model_tot,
at most 10 %). ``make replay`` runs the model with its copy
replaced by the transistors' copy current or DC curves, to show where an error comes from.

Layout and abstract
-------------------

The macro is 361.0 um wide and 396.4 um tall (0.143 mm2). Channels placed side by side stand at a
pitch of 361 um: the supply straps and the pins line up, and two abutted macros pass DRC and LVS
together (``ingtot_pair`` in ``signoff/macro.toml``). ``make layout`` writes the GDS and the LEF
(``build/layout/ingtot/ingtot.lef``), which holds the pins above and an obstruction over the rest
of the cell on every layer up to m4. On m5 the macro holds only its supply straps.

vdd and vss are m5 straps 1.8 um tall across the whole width, one over each block's rail. Their
lower edges sit at these heights (um):

.. list-table::
   :header-rows: 1

   * - Supply
     - Straps
   * - vdd
     - 217.4, 250.5, 255.7, 277.9, 282.9, 393.0
   * - vss
     - 3.9, 222.7, 352.0, 357.0

Route the array's buses for vref, vth, test_in, test_en, pz_en and sum_en, and the pixel's sum
lines, over the top edge, where every
channel has them at the same x. Each signal pin is a 1 um by 2 um m4 shape at its edge. Wiring of
the array may cross the macro on m5 between the straps. The macro's wells and rings stay at least
2 um inside its edges.

.. image:: ingtot_layout.png
   :alt: layout of the macro with its pins

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project, and the named row or
check must then fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - pz_r1_half
     - R1 of the canceller at half its length, drawn and in the schematic
     - tot_inject_10pe
   * - pz_r1_half_zero
     - the same patch
     - canceller_zero, the model's tau1
   * - booster_cc_small
     - the booster's coupling capacitor at a tenth of its area, schematic and layout
     - zin_10meg
   * - layout_copy_finger
     - a copy finger left out of the interdigitated row
     - LVS of fe_core
   * - sum_enable_swapped
     - the steering ramp driven from ``sum_en`` instead of the enable inverter's output, drawn and
       in the schematic
     - sum_disabled_share

Known weak points
-----------------

- With ``sum_en`` = 1 the two native steering switches run fully on in triode, where the kit's
  model gives NaN thermal noise in ngspice's .noise at ff_cold, so the noise row has no value
  there. The deck's total without those terms reads 0.0685, and with ``sum_en`` = 0 the row is met
  at every corner (at most 0.068).
- The low gain's linearity reads 5.18 % at ff_hot from 10 to 50 photoelectrons (CI).

- The TIA's diode-side NMOS cascode (``xota.xmncas_ref``) sits 112 mV into triode at ss_cold and
  115 mV at ss_hot, and 116 and 122 mV with 100 uA of dark current (``make op``, schematic, run on
  tree 647d022). It only moves the mirror's systematic offset. The output-side cascode
  (``xota.xmncas_out``) sits at the edge of saturation at ss_cold without dark current (vds - vdsat
  = -4 mV). Every TIA figure is met. The two changes tried are in the design failure notes.
- The sample baseline spreads by 5.8 mV (sigma, 40 samples at ss_cold), over its 5 mV
  budget. It comes mostly from the copy ratio, the pb sources and the TIA input pair. Every sample
  still fires and stays quiet.
- Supply ripple near and above 10 MHz is amplified to ``tia_out``, most below 100 MHz (Supply
  rejection).
- The comparator's followers add about 110 uA at rest. Drawn, its delay is 4.1 to 5.7 ns (rising),
  about 1.5 ns more than on its schematic. The TIA sees the same input capacitance as with the
  first comparator (50 fF).

What is not covered
-------------------

- The noise ratio meets 0.1 but not the 0.05 stretch row.
- Mismatch is run at tt (matching rows of the core) and at ss_cold (yield). The four corner
  crossings that the five corners leave out are run outside CI (``make crossings``).
- The sensor is a bench model. A detached sensor, a sensor outside 68 to 220 pF and a power-down
  mode are not covered.
- ngspice has no periodic noise analysis. Noise is from ``.noise`` on the channel at rest.
- The extractions hold wiring capacitance only, with no wire resistance, so the IR drop of the
  supply straps and trunks is not simulated. Antenna rules are not run.
- The channel's rows run on the extracted blocks with the macro's top-level wires as lumped loads
  to vss. Couplings between top-level wires are in the runs of ``macro.toml`` only (fwhm_1pe,
  function_all, kickback).
- The summing amplifier is a schematic block, not drawn, run at vref = 1.1 V only, with no noise
  figure. Its output undershoots after a photoelectron by 8 to 22 % of the pulse (servo and
  canceller, block run), which no row limits. The six other channels on the sum bench are their
  output stages on the schematic, at rest.
- Mismatch of the sum path is run at ss_cold only, for the high gain's photoelectron (30 samples).
- The sum pins' top-level wires (about 250 um of m4 each) are not loaded on the channel benches,
  where the lines are held at vref through 300 ohm. The pixel's 2 pF of line wire stands for them
  on the sum bench.

Plots
-----

``doc/plots.py`` generated the pulse, TOT, Zin and noise plots from the tables that the pulse,
model, zin and noise benches of the CI run left in ``build/signoff/ingtot`` (``make plots``), and
the Zin magnitude and phase plot from the characterisation record. ``layout/plot.py`` generated the
layout plots of the macro (section Layout and abstract) and of the front-end core from the drawn
cells.

.. image:: pulse_corners.png
   :alt: 1 photoelectron at tia_out at the five corners

.. image:: tot_model.png
   :alt: TOT against photoelectrons, transistors and model

.. image:: zin_phase.png
   :alt: input impedance magnitude and phase against frequency

.. image:: noise_density.png
   :alt: output noise density at tia_out

.. image:: fe_core_layout.png
   :alt: layout of the front-end core
