Design review
=============

The plan of the channel was reviewed before any circuit work by reviewers who had only the
specification and the plan. They worked each case by hand or with first-order numeric models, and
simulated nothing. A second reading of the plan added cases R1 and R2. The table keeps each
failing case, how serious it was, what was changed, and the bench that now covers it. Bench names
are those of ``signoff/ingtot.toml`` unless another configuration is named.

Before the first circuit
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The booster shared its source with a replica follower and a sink. It was degenerated to about
       a fifth of its gm, and the extra devices added their noise at the input, so the noise ratio
       came to 0.13 to 0.27 at tt against 0.1.
     - serious
     - The booster source is at vss and its gate is AC-coupled to ``in`` through Cc. The
       low-frequency loop sets the gate DC through the follower and Rg.
     - ``noise`` (rows noise_ratio and noise_ratio_stretch); the deck lists the main noise contributors
   * - 2
     - At ff_cold the injected TOT at 10 photoelectrons fell 15 to 16 % short of the sensor TOT with
       the zero at 52 ns, because the injector's RC and charge shrink with the passives.
     - serious
     - The zero is centred near 60 ns with k near 0.08, so that the error stays inside the row at
       both passive corners.
     - ``inject`` (row tot_inject_10pe) at the five corners
   * - 3
     - The low-frequency loop sensed the copy node, so it removed signal current below its
       crossover: TOT moved by -15 % to -38 % at 50 photoelectrons and ff_cold.
     - serious
     - The OTA senses ``in``, which the loop holds at vref, so no signal is removed. The model
       takes the loops' handover from Zin (tau_h).
     - ``lf_loop`` (row pm_lf), ``zin`` (rows zin_10meg, zin_peak), ``model`` (model_tot)
   * - 4
     - A level-shift follower pole at 1.5 times the booster crossover left a phase margin of
       55.6 degrees at tt.
     - serious
     - The booster drives the common-gate device directly. The pole at that gate must sit at three
       times the crossover or more at the fastest corner.
     - ``booster_loop`` (rows pm_booster, pm_booster_68p)
   * - 5
     - A mismatch-free threshold taken from the sample itself would be a hidden trim.
     - serious
     - The yield deck takes the nominal baseline and amplitude with mismatch_factor = 0, then
       restores the same sample with mismatch_factor = 1. Both baselines are printed.
     - ``yield`` (row yield_1pe), its printed base_nominal and base_sample
   * - 6
     - With the canceller bypassed, the OTA and the TIA fought over the copy node.
     - moderate
     - Removed by fix 3. The bypass shorts R1 and C1, since a switch in series with R2 would move k.
     - ``readout_bypass`` (row function_bypass)
   * - 7
     - The booster loop relies on the sensor for its dominant pole. At 47 pF the margin is 41 to
       50 degrees, and with no sensor 4 to 23 degrees.
     - moderate
     - The sensor range is 68 to 220 pF and the margin is checked at 68 pF. A detached sensor is
       outside the range.
     - ``booster_loop`` (row pm_booster_68p)
   * - 8
     - The vref source reached the anode through a follower gate with no filtering.
     - moderate
     - Removed by fix 1. vref only feeds the OTA inside the low-frequency loop.
     - ``noise``
   * - 9
     - The parallel noise of a mirror input near weak inversion is at least 13.9 pA/rtHz.
     - moderate
     - The parallel noise budget is 12 pA/rtHz. The ratio moves from 0.048 to 0.049.
     - ``noise``
   * - R1
     - With 100 uA of dark current the copy pulls 50 uA more from its node, and most of it must
       come from vcm through R2. A weak vcm, or a large R2, would drop the copy node out of
       saturation, and no bench applied dark current.
     - serious
     - vcm is buffered to source the dark-current share with an impedance far below R2, and R2 is
       kept small enough that the copy node stays above 0.4 V.
     - ``readout_dark`` (rows function_dark, anode_error_dark, baseline_shift_dark) at every corner
   * - R2
     - A 10 us supply ramp couples enough charge through the bias lines to start a reference whose
       start-up branch does not work.
     - serious
     - The start-up bench also ramps the supply over 10 ms and releases the reference from its
       zero-current state with the supply settled. All three must pass.
     - ``startup`` (rows startup, startup_slow_ramp, startup_release) at every corner

After the first channel ran on transistors
------------------------------------------

The first whole channel was read netlist by netlist and rerun on its schematic at all nine
combinations of transistor and passive corner. A fresh reading of the revised plan added cases 18
to 22. The corners named here are the five locked corners. ``make crossings`` runs the other four
combinations once, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The first four corners paired slow transistors with high passives and fast ones with low passives.
       At ff, 1.62 V, 85 C with high passives Zin was 51.0 ohm and the FWHM 15.26 ns. At ss,
       1.62 V, -40 C with low passives the noise ratio was 0.115, the anode error 31 mV and the
       start-up rows 0.
     - serious
     - Five corners: ss_cold with low passives and the new ff_hot (ff, 1.62 V, 85 C, high
       passives). The front end was redesigned for them.
     - every row at the five corners; ``make crossings`` (``doc/crossings.rst``)
   * - 11
     - The low-frequency amplifier was a five-transistor OTA that lost its DC gain at 1.62 V.
     - serious
     - Folded-cascode OTA. Its output level and its gain at 1 Hz are printed at every corner.
     - ``readout_dark`` (anode_error_dark), ``startup``, ``lf_loop`` (pm_lf and the printed
       follower_output_v, lf_gain_db), ``zin`` (zin_peak)
   * - 12
     - The integrating MOS capacitor had its gate on vss and was an off transistor (0.34 pF).
     - serious
     - The capacitor's gate is on the zero node, with its source, drain and bulk on vss, and the
       loop was tuned again.
     - ``lf_loop`` (pm_lf), ``zin`` (zin_peak); ``make op`` shows the node level
   * - 13
     - The booster gave 79 % of the output noise power, 45 % of it 1/f noise of a 12 um2 device.
     - serious
     - The booster is 400/0.5 um (200 um2) at 800 uA, with an LVT load at a quarter of its gm.
     - ``noise`` (noise_ratio, noise_ratio_stretch); the deck lists the main contributors
   * - 14
     - Junction geometry followed no one rule, and the mirror input's drain area was half the
       kit's.
     - moderate
     - Every MOS takes the kit's finger rule, written as numbers.
     - ``tests/test_cells.py``
   * - 15
     - The vcm buffer had no stability bench.
     - moderate
     - Loop-gain bench and a project row of at least 55 degrees.
     - ``vcm_loop`` (pm_vcm)
   * - 16
     - A1 moves from 91 to 144 mV with the passives and is smallest where noise and yield are
       hardest.
     - moderate
     - The yield row runs at ss_cold with low passives, and the pulse bench prints A1 at every
       corner.
     - ``yield`` (yield_1pe), ``pulse`` (amplitude_mv), ``noise``
   * - 17
     - The loop benches rebuilt the channel by hand, so a drawn core would never enter them.
     - moderate
     - The channel's netlist with its loops opened, ``ingtot_open``, is what the loop benches
       probe. ``ingtot`` is the same netlist with the pairs joined.
     - ``booster_loop``, ``lf_loop``, ``tia_loop``, ``vcm_loop``
   * - 18
     - The folded cascode's output had to reach V_GS(MB) + V_GS(follower), about 1.38 V at
       ss_cold, against a ceiling near 1.42 V.
     - serious
     - Native follower (nfet_03v3_nvt, 8/0.9 um) with 0.07 to 0.2 V of shift, so the amplifier's
       output sits well under its ceiling.
     - ``lf_loop`` (follower_output_v, lf_gain_db), ``readout_dark``, ``startup``
   * - 19
     - 30 % more gm_MCG (1 + A_B) at ff_hot would leave Zin at 39.2 ohm and the peak at 40.4 ohm.
     - serious
     - I_B is 320 uA with the copy and subtraction scaled, and the booster gm is about 1.8 times
       the first channel's.
     - ``zin`` (zin_10meg, zin_peak), ``pulse`` (fwhm_1pe)
   * - 20
     - A larger booster loads the Cc divider with Miller capacitance, and alpha falls to 0.72.
     - serious
     - Cc is 39 pF with Rg at 40 kohm, and the booster gain above 1 MHz is held near 15 by an
       AC-coupled resistor, so its Miller capacitance stays small.
     - ``zin`` of ``fe_core.toml`` (the deck prints alpha_10meg), ``noise``, ``booster_loop``
   * - 21
     - A drawn core would not enter the phase margins, because the loop benches bypassed it.
     - moderate
     - fe_core brings out drive and gate, fo and fo_rg as ports, and the loop benches probe
       between them.
     - ``booster_loop``, ``lf_loop``
   * - 22
     - Magic extracts each finger as a device, and fe_core held about 250 fingers.
     - moderate
     - The booster gain limit and the integrating capacitor use few wide fingers. The CI time of
       the clean-clone run is recorded in the README.
     - the CI log

After the core was drawn
------------------------

The front-end core was drawn, extracted and run in every channel bench, and its matching was run
on the extracted netlist. The cases below were found in that work.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - Over 30 mismatch samples at tt the anode sat up to 9.3 mV from vref on the schematic
       (sigma 4.4 mV) and up to 14.9 mV on the drawn core, against the 10 mV budget.
     - serious
     - The amplifier's folding sources, their bias diode and the cascode leg are at L = 4 um, the
       input pair at 20/2 um and the sinks at 24/8 um.
     - ``matching`` of ``fe_core.toml`` (anode_offset)
   * - 24
     - A copy finger left out of the interdigitated row moves the copy ratio by a sixth, and no
       schematic run can see it.
     - serious
     - The drawn core must match its schematic in LVS. The planted fault leaves the first copy
       stripe out of the copy strap.
     - ``lvs`` of ``fe_core.toml``, fault ``layout_copy_finger``
   * - 25
     - With the core drawn, a Cc fault in the schematic alone leaves the extracted netlist as it
       was, so the fault would pass unseen.
     - moderate
     - The Cc fault now changes both the schematic and the drawn units, on a fixed grid, and fails
       zin_10meg.
     - fault ``booster_cc_small``
   * - 26
     - Extraction adds 1.7 pF between `in` and the booster gate beside the four MIM units, 0.3 pF
       from the bottom plates to vss and about 0.13 pF on drive, which could move alpha, Zin and
       the booster margin.
     - moderate
     - Every channel bench simulates the extracted core, so these capacitances enter every row.
     - ``zin``, ``booster_loop``, ``pulse``, ``noise`` and the rest of ``ingtot.toml``
   * - 27
     - A net inside the drawn core is not reached from a bench through the open channel after
       extraction, so the amplifier's output could not be probed there.
     - minor
     - The low-frequency loop bench prints the follower output and the loop gain at the port fo.
     - ``lf_loop`` (follower_output_v, lf_gain_db)

When the model was built
------------------------

The behavioural model was built from block runs and held to the transistors at 1 to 50
photoelectrons at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - A tanh on the output of a linear chain holds no charge. At 10 and more photoelectrons the
       amplifier sits at its rail while its input and the canceller's capacitor take charge, and
       the TOT on transistors is twice the linear one at 50 photoelectrons.
     - serious
     - The canceller and the amplifier are networks on node voltages in the model, the amplifier
       a transconductor whose push toward its rail fades at v_sat, with no wind-up.
     - ``model`` (model_tot)
   * - 29
     - The comparator kicks back about 7 fF times its swing into tia_out as it switches, which
       lengthens the 1 photoelectron TOT on transistors by about 1 ns.
     - moderate
     - The discriminator's block run measures the kick-back charge and both delays, and the model
       draws that charge from tia_out. Since case 32 the comparator sits behind followers and the
       charge is small.
     - ``model`` (c_kick_ff, t_rise_ns, t_fall_ns)
   * - 30
     - After saturation at 50 photoelectrons the tail is the difference between the copy's pull and
       R2's return, two currents near 100 uA, and the model's copy, fitted to 2 to 4 uA, moves
       the TOT by 15 % at ff_cold.
     - serious
     - See case 33, which found the gap that this fix missed.
     - ``model`` (model_tot), pending list
   * - 31
     - A fault in the canceller's zero showed only through the injected TOT, a long bench.
     - moderate
     - The zero fitted from the canceller's block run is a project row, canceller_zero, between 41
       and 82 ns (the kit's R1 C1 alone spans 41.7 to 80.6 ns over the corners). R1 at half its
       length fails it at every corner.
     - ``canceller`` (canceller_zero), fault ``pz_r1_half_zero``

After the core was drawn and the model ran
------------------------------------------

The landed tree was rerun on a clean clone, and the drawn core, the model and the documents were
read against that run. Cases 35 to 39 concern the modes and the whole drawn macro. Cases 38 and 39
are built with the drawn macro, and cases 36 and 37 with the sum outputs. Case 35 concerns
power-down, which is not built yet and stays listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - The comparator kicked back into tia_out: with the threshold at half A1, tia_out moved by
       23 % of A1 at the firing edge against an idle comparator, and the pulse bench's fixed
       threshold fired near the peak and notched the pulse.
     - serious
     - The comparator's inputs go through matched native followers into a native low-swing pair
       with diode loads, so tia_out sees a gate whose charge does not follow the pair's switching.
       The pulse bench and every bench that sets a threshold take it at half the mismatch-free A1
       with the comparator idle (``benches/threshold.inc``).
     - ``kickback`` (row kickback), ``pulse`` (fwhm_1pe), ``tia_loop`` (pm_tia), ``yield``
   * - 33
     - The model's copy was a memoryless curve of its node voltage, fitted at two anode currents
       about a held node of 0.69 V at every corner, and model_tot missed at ff_cold.
     - serious
     - The copy has a charge below its knee fitted from AC runs of its held node, a DC fit over six
       anode currents up to the 50 photoelectron peak with its worst residual printed, and the held
       node at the corner's vcm. ``make replay`` runs the replay checks. No TOT data enters a fit.
       With the comparator of case 32 the row is met at every corner.
     - ``model`` (model_tot), ``make replay`` (``doc/replay.rst``), pending list
   * - 34
     - The documents disagreed with each other and with the runs, and stated ranges beyond what
       ran.
     - moderate
     - Each figure names its run and view once, and superseded figures stay in the failure notes.
       The vref range and the dark current range are run at their ends outside CI.
     - README and datasheet against the CI run; ``make characterise``
       (``doc/characterisation.rst``, readout_range)
   * - 35
     - Power-down as planned leaves the booster chain driving about 0.9 mA from ``in`` into the
       mirror.
     - serious
     - Not built yet. pd must also pull the MB gate and fo to vss, the MCG gate to vdd and m to vss.
     - pending list (power_down)
   * - 36
     - A sum copy without a standing current stops sinking under mismatch, and a plain cascode
       does not fit at ss_cold.
     - serious
     - Return sources at 85 % of each copy's share of I_B (68 and 8.5 uA), so about 12 and 1.3 uA
       always flow on the lines. The copy's drain is held at the line by a native switch in triode
       (nfet_03v3_nvt, gate at vdd), about 0.35 V above m, and needs no cascode gate above the
       supply. The copies carry 0.251 and 0.0307 of the anode's charge (schematic, tt), the low
       gain's one narrow finger reading 1.8 % under 1/32. A native dump switch with its gate on m takes the current
       when the channel is disabled.
     - ``sum`` (sum_pe, sum_disabled_share), ``sum_pe`` over 30 samples at ss_cold
       (sum_pe_mismatch)
   * - 37
     - The sum's swing and the dark current of seven channels do not fit one gain and one
       canceller.
     - serious
     - High gain (1/4) to 20 photoelectrons and low gain (1/32) from 10. Each gain of sum_amp has a
       DC servo on its input source, so the signal path carries the same DC from 12 to 259 uA on
       the line. The steering edge is slowed to 0.5 to 1.3 us by a starved inverter. The step is
       run with 100 uA of dark current on all seven channels.
     - ``sum`` (sum_hg_linearity, sum_lg_linearity, sum_enable_step), ``sum_loop``
       (sum_loop_margin)
   * - 38
     - Extracting every leaf would take CI near 43 minutes.
     - serious
     - The MOS capacitors have few wide fingers (the reference's decoupling capacitor has 12 of
       100 um instead of 120), and the channel's benches simulate Magic's extraction with parallel
       fingers merged (``make merged``, 154 devices against 527), each merged device carrying
       ``mult`` so that its mismatch is that of its separate fingers. LVS and the capacitance check
       hold the merged netlists to the drawing. The yield deck keeps only the window that decides
       firing and quiet. The time of the clean-clone run is recorded in the README.
     - the CI log; ``extracted`` keys of ``signoff/ingtot.toml``; ``yield``
   * - 39
     - Configurations for the drawn leaves, the wire loads of the top level, the macro's function
       and the abutment of two macros had blind spots in the sign-off plan.
     - serious
     - One configuration a drawn block, each including its own locked limits file (pm_tia on the
       drawn tia, startup on the drawn bias_gen, one project row on each other block). ingtot_open
       brings n, x and vcm out, and ``benches/wires.inc`` loads the channel's nets with the
       capacitance that the macro's extraction adds to its leaves (``make wires``, checked by
       ``make check``). ``signoff/macro.toml`` holds the whole extracted macro and a pair of
       abutted macros.
     - lock check (``signoff lock``); ``macro.toml`` DRC, LVS, lef, fwhm_1pe and function_all;
       ``make wires-check``

After the whole macro was drawn
-------------------------------

Every block was drawn and the macro assembled from the drawn cells. The drawing and its first
runs (one bench at one corner each, then the clean-clone CI run) were read against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - Magic's merged netlist writes each group of parallel fingers as M=N on the kit's subcircuit.
       The kit's models scale mismatch by sqrt(l w mult), so M alone gives the group one finger's
       spread, about sqrt(N) too much, and the yield and matching rows would judge a wrong sample.
     - serious
     - The merge script gives every merged device mult = N as well. 600 draws of a four-finger
       group spread by 1.33 % against 1.36 % for four separate fingers, and fe_core's copy-ratio
       spread over 70 samples agrees within sampling error.
     - ``yield``, fe_core's matching rows (finger by finger), ``layout/merge.tcl``
   * - 41
     - A committed wire-load include goes stale as soon as the top level moves.
     - moderate
     - ``make check`` extracts the macro and its leaves again and fails when the include no longer
       holds what they give.
     - ``make wires-check``
   * - 42
     - ``in`` runs 390 um up the left edge beside the vdd trunk and picks up 73 fF.
     - minor
     - 73 fF is under 0.1 % of the smallest sensor, and the channel benches carry it.
     - ``benches/wire_values.inc``; ``macro.toml``
   * - 43
     - The canceller's R1 fault patched the schematic alone, which the drawn canceller no longer
       follows.
     - serious
     - The patch halves R1's strips in the drawing and in the schematic, and the fault rebuilds
       the layout.
     - faults ``pz_r1_half`` and ``pz_r1_half_zero``
   * - 44
     - The channel's kick-back row ran on the extracted leaves with lumped wire loads, which hold no
       coupling between top-level wires. On the first drawn macro tot_out coupled into vref, ib_ota
       and the anode, and the kick-back reached 4.45 % of A1 at tt against the 5 % limit.
     - serious
     - tot_out is routed away from every front-end node, and ``macro.toml`` holds the kick-back row
       on the whole extracted macro at five corners.
     - ``macro.toml`` (kickback)

After the sum outputs were built
--------------------------------

The sum copies were added to the drawn core and the macro, and the summing amplifier was built as
a schematic block of the array. The first runs of the pixel's sum bench (one corner at a time)
were read against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - The summing amplifier's first block runs pulsed one line at a time. With both lines pulsed,
       as a pixel pulses them, the saturated high-gain output kicked the bias lines and vcm that
       both gains shared, and the low gain read 3.6 instead of 5.2 mV per photoelectron at tt.
     - serious
     - Each gain has its own bias lines and vcm, from one reference diode.
     - ``sum`` (sum_lg_linearity), which pulses both lines from the channel's sensor
   * - 46
     - The low-gain range judged on the line's charge says that the conveyor carries 100
       photoelectrons within 5 %, but its peak current is 11 % short there, and the output's
       amplitude follows the peak.
     - moderate
     - The conveyor's range is read from the peak current on the channel's low-gain pin, and the
       low gain's linearity is judged up to that count.
     - ``sum`` (lg_count_pe, printed, and sum_lg_linearity)
   * - 47
     - Every row of the channel must hold with sum_en at 0 as well as at 1.
     - serious
     - Each row of ``ingtot.toml`` and the macro's two rows have a twin with sum_en at 0 (``at``),
       but canceller_zero, whose block run holds no sum pins.
     - the rows named ``*_sum_off``
   * - 48
     - The native steering switches run fully on in triode, where the kit's model gives NaN thermal
       noise in .noise at ff_cold, and the noise row has no value there with sum_en at 1.
     - serious
     - Open. The switches are to be held in saturation. With sum_en at 0 the row is met at every
       corner.
     - ``noise`` (noise_ratio, noise_ratio_sum_off); pending list
   * - 49
     - The channel's line current sharpens with the count, and a short shaping in the summing
       amplifier turns that into a gain that grows with the count (6.69 % at 20 photoelectrons,
       ss_cold).
     - serious
     - The feedback capacitor doubled (80 fF): high gain within 5 % at the cold corners. The low
       gain reads 5.18 % at ff_hot and stays open.
     - ``sum`` (sum_hg_linearity, sum_lg_linearity); pending list
   * - 50
     - The datasheet claimed beyond its runs: sum lines at 1.0 V, tot_out edges on the macro, bypass
       with dark current, a 220 pF sensor, supply gain above 10 MHz.
     - moderate
     - Statements narrowed; failing cases written as failing.
     - none: documents only
