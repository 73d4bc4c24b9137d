ingtot datasheet
================

ingtot is one SiPM readout channel, a hard macro on SKY130 at 1.8 V, for the channel array of a
Cherenkov-camera ASIC. You connect a SiPM anode to ``in``. The macro holds the anode at ``vref``,
copies the anode current at half scale, cancels the sensor's 40 ns decay with a current-mode
pole-zero canceller, turns the current into a voltage at ``tia_out`` and compares it with ``vth``.
``tot_out`` is high while ``tia_out`` is above ``vth``: its width, the time over threshold (TOT),
grows with the number of photoelectrons.

::

   vref ---------------------------+
                                   v
   sensor    +------------- lf_ota (folded cascode) -> native follower -> Rg --+
   68-220 pF |                 (senses in)                                      |  booster gate DC
   i(t) ---[in]--+-- MCG (common gate) --> copy_mirror --> pz_filter --> tia --+--> discriminator --> tot_out
             |   |     ^ gate                (copy node n)  (R1||C1, R2)        |         ^
             |   +-Cc--+-> MB booster ----------+                               +--> tia_out   vth
   test_in --[test_inject] (test_en)            pz_en -> canceller bypass
   bias_gen: constant-gm reference with start-up, bias legs and the buffered vcm

The front end (conveyor, copy mirror and low-frequency amplifier, the cell fe_core) is drawn; the
other blocks are schematics on the kit's devices.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Use
   * - vdd, vss
     - supply
     - one domain, 1.62 to 1.98 V
   * - in
     - analog input
     - SiPM anode; the anode current flows into the macro
   * - vref
     - analog input
     - anode DC reference, 1.0 to 1.2 V (1.1 V on every bench), through up to 1 kohm
   * - vth
     - analog input
     - threshold, set relative to the ``tia_out`` baseline (see below)
   * - test_in, test_en
     - analog, 1.8 V logic
     - injection step and its switch; ``test_en`` = 1 connects the 10 pF injection capacitor
   * - pz_en
     - 1.8 V logic
     - 1 = pole-zero cancellation on (every row), 0 = canceller bypassed
   * - tia_out
     - analog output
     - transimpedance output, a monitor: load it with 100 fF or less
   * - tot_out
     - 1.8 V logic output
     - TOT pulse; drives one sky130_fd_sc_hd__buf_2 input and 50 fF of wire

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
     - 1.1 V on the benches
   * - anode dark current
     - 0 to 100 uA
     - it moves the baseline; set the threshold with it present
   * - photoelectron
     - 12 uA peak, 1 ns rise, 40 ns decay
     - the bench's sensor model, 100 pF in parallel with a current source

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the five corners: tt (1.8 V, 27 C, typical passives),
ss_cold (1.62 V, -40 C, low passives), ss_hot (1.62 V, 85 C, high passives), ff_cold (1.98 V,
-40 C, low passives) and ff_hot (1.62 V, 85 C, high passives). Every figure comes from the run of
``signoff run signoff/ingtot.toml`` and ``signoff run signoff/fe_core.toml`` recorded in the
ingtot overview, section CI. The source column says what was simulated: *extracted* is the channel with the drawn
front-end core extracted and the other blocks as schematics; *model* is the behavioural model
with parameters from that corner's block runs.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - input impedance at 10 MHz, sensor excluded
     - 14.7
     - 18.5
     - 24.1
     - ohm
     - extracted (zin)
   * - highest input impedance, 10 kHz to 100 MHz
     - 17.2
     - 21.8
     - 28.7
     - ohm
     - extracted (zin)
   * - 1 photoelectron amplitude A1 at tia_out
     - 107
     - 138
     - 165
     - mV
     - extracted (model, transistor part)
   * - tia_out baseline
     - 0.640
     - 0.683
     - 0.695
     - V
     - extracted (model, transistor part)
   * - 1 photoelectron FWHM
     - 8.27
     - 11.44
     - 13.86
     - ns
     - extracted (pulse)
   * - output noise, 10 kHz to 1 GHz, over A1
     - 0.058
     - 0.073
     - 0.078
     - 
     - extracted (noise)
   * - TOT at 1 photoelectron, threshold at half A1
     - 9.74
     - 12.15
     - 15.13
     - ns
     - extracted (model, transistor part)
   * - TOT at 10 photoelectrons, same threshold
     - 17.85
     - 22.56
     - 30.28
     - ns
     - extracted (model, transistor part)
   * - TOT at 50 photoelectrons, same threshold
     - 41.53
     - 47.09
     - 59.53
     - ns
     - extracted (model, transistor part)
   * - injected against sensor TOT at 10 photoelectrons
     - 1.46
     - 1.46
     - 5.53
     - %
     - extracted (inject)
   * - baseline shift with dark current
     - 1.83
     - 2.25
     - 2.66
     - mV/uA
     - extracted (readout_dark)
   * - anode DC error with 100 uA dark current
     - 0.02
     - 0.06
     - 0.20
     - mV
     - extracted (readout_dark)
   * - anode offset, 30 mismatch samples at tt
     - -1.7
     - 
     - 3.3
     - mV
     - extracted (matching of fe_core.toml)
   * - phase margin, booster loop (100 pF; 68 pF)
     - 75.4; 71.0
     - 75.4; 71.0
     - 77.6; 73.8
     - deg
     - extracted (booster_loop)
   * - phase margin, low-frequency loop
     - 78.7
     - 79.7
     - 80.2
     - deg
     - extracted (lf_loop)
   * - phase margin, transimpedance loop
     - 71.5
     - 77.7
     - 88.2
     - deg
     - extracted (tia_loop)
   * - canceller zero tau1 (k)
     - 41.7 (0.083)
     - 58.9 (0.083)
     - 80.6 (0.084)
     - ns
     - schematic (canceller)
   * - comparator delay, rising and falling, on the 1 photoelectron pulse
     - 1.41; 2.41
     - 1.66; 2.41
     - 2.02; 2.74
     - ns
     - schematic (model, discriminator block run)
   * - model TOT against transistors, 1 to 50 photoelectrons
     - 5.7
     - 5.7
     - 15.6
     - %
     - model against extracted (model)
   * - idle power
     - 
     - 3.43
     - 
     - mW
     - extracted (power, tt only)

Yield: 40 fixed-seed mismatch samples at ss_cold, each with its threshold at half the
mismatch-free amplitude above the mismatch-free baseline, all fire on 1 photoelectron and stay
quiet on 0.3 (yield bench). The sample baseline spreads by 5.3 mV (sigma) and the comparator
offset by 2.7 mV.

Setting the threshold
---------------------

1. With no light and the sensor's dark current flowing, measure the ``tia_out`` baseline. It sits
   between 0.64 and 0.69 V and moves by 1.8 to 2.7 mV for each microampere of dark current
   (about 225 mV at 100 uA at tt), so measure it at the dark current that you will run with.
2. Measure A1, the height of a single photoelectron above that baseline (107 to 165 mV over the
   corners).
3. Set ``vth`` to the baseline plus half of A1. The benches do exactly this, with the mismatch-free
   channel, and feed ``vth`` through 1 kohm.

A threshold of 0.5 A1 leaves about 0.2 A1 of margin against 0.3 photoelectron noise pulses with the
spreads above. When the dark current changes, set the threshold again.

Test injection and bypass
-------------------------

With ``test_en`` = 1, a step on ``test_in`` charges the 10 pF injection capacitor into ``in``
through 4 kohm: **50 mV per photoelectron** (0.5 V for 10 photoelectrons). The injected TOT at 10
photoelectrons is within 5.53 % of the sensor's at every corner (row tot_inject_10pe, limit 15 %).
Keep ``test_en`` = 0 in use: the switch then isolates the capacitor.

``pz_en`` = 0 shorts R1 and C1 of the canceller, so that the whole copy current reaches the
transimpedance stage with no cancellation. The channel still fires on 1 photoelectron and stays
quiet on 0.3 at tt (row function_bypass); the other figures are given with ``pz_en`` = 1 only.

Behavioural model
-----------------

``model/ingtot.va`` is a continuous-time Verilog-A model (no events) with the macro's ports less
the test and bypass pins: ``in, vref, vth, tia_out, tot_out, vdd, vss``. ``make model`` compiles
it with OpenVAF into ``build/model/ingtot.osdi``; load that with ``pre_osdi`` in ngspice and
instantiate it as an N device with a model card of type ``ingtot``.

.. list-table::
   :header-rows: 1

   * - Block
     - What the model holds
     - Parameters (block run)
   * - conveyor
     - Zin = zin s tau_h / (1 + s tau_h) + s lin against vref, a pole pair on the current
     - zin, tau_h, lin, tau_cc, q_cc (front end with the sensor, AC)
   * - copy mirror
     - k_m times the current, less as the copy node falls, with its output conductance
     - k_m, i_sub, v_copy, g_copy, p_copy (copy node held and swept)
   * - canceller
     - R1 || C1 from the copy node to the amplifier input, R2 to vcm
     - k, tau1, r_2 (canceller between a current drive and a held input)
   * - vcm
     - its output impedance
     - r_cm, r_hf, tau_cm (reference, AC)
   * - transimpedance stage
     - Rf || Cf, input capacitance, a transconductor with one pole into its output node, a tanh
       that stops the push toward the rail at v_sat
     - r_f, c_f, c_x, g_m, tau_g, g_o, c_o (two AC runs), v_sat (DC), v_base (channel)
   * - discriminator
     - tanh about vth, a lag that gives its rising and falling delays, its kick back into tia_out
     - t_rise, t_fall, c_kick (comparator on the replayed 1 photoelectron pulse)

The model bench (``model`` in ``ingtot.toml``) makes these block runs at each corner, fits the
parameters, prints them, and runs the model and the transistors at 1, 2, 5, 10, 20 and 50
photoelectrons at the same threshold. At tt, with the comparator held quiet, it followed the
transistors' 1 photoelectron pulse within 5 mV (a check run once outside CI). Its worst TOT error is 5.7 % at tt and at most 7.2 % at tt, ss_cold,
ss_hot and ff_hot, but 15.6 % at ff_cold (50 photoelectrons), over the 10 % row: after a
saturating pulse the tail is set by a difference of two currents near 100 uA that the model's
copy does not hold closely enough. Use the model for long records at the other corners, and check
large pulses at ff_cold on transistors.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project; the named row or check
must then fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - pz_r1_half
     - R1 of the canceller at half its length
     - tot_inject_10pe (49.0 % at ff_cold)
   * - pz_r1_half_zero
     - the same patch
     - canceller_zero, the model's tau1 (21.2 to 41.0 ns against 41 to 82 ns)
   * - booster_cc_small
     - the booster's coupling capacitor at a tenth of its area, schematic and layout
     - zin_10meg (45.0 ohm at ff_hot)
   * - layout_copy_finger
     - a copy finger left out of the interdigitated row
     - LVS of fe_core

What is not covered
-------------------

- The model's TOT at ff_cold is outside the 10 % row at 50 photoelectrons (above).
- The noise ratio meets 0.1 but not the 0.05 stretch row (0.058 to 0.078).
- Only the front-end core is drawn; the canceller, transimpedance stage, discriminator, bias and
  injection are simulated from their schematics with estimated wire loads.
- Mismatch is run at tt (matching rows of the core) and at ss_cold (yield); the four corner
  crossings that the five corners leave out are run outside CI (``make crossings``).
- The sensor is a bench model. A detached sensor, a sensor outside 68 to 220 pF and a power-down
  mode are not covered.
- ngspice has no periodic noise analysis; noise is from ``.noise`` on the channel at rest.

Plots
-----

``doc/plots.py`` generated the first four plots from the tables that the pulse, model, zin and
noise benches of the recorded ``signoff run signoff/ingtot.toml`` left in ``build/signoff/ingtot``
(``make plots``), and ``layout/plot.py`` the last from the drawn core.

.. image:: pulse_corners.png
   :alt: 1 photoelectron at tia_out at the five corners

.. image:: tot_model.png
   :alt: TOT against photoelectrons, transistors and model

.. image:: zin.png
   :alt: input impedance against frequency

.. image:: noise_density.png
   :alt: output noise density at tia_out

.. image:: fe_core_layout.png
   :alt: layout of the front-end core
