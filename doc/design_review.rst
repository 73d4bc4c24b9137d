Design review
=============

The plan of the channel was reviewed before any circuit work by reviewers who had only the
specification and the plan. They worked each case by hand or with first-order numeric models, and
simulated nothing. A second reading of the plan added cases R1 and R2. The table keeps each
failing case, how serious it was, what was changed, and the bench that now covers it. Bench names
are those of ``signoff/ingtot.toml``.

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
     - ``inject`` (row tot_inject_10pe) at the four corners
   * - 3
     - The low-frequency loop sensed the copy node, so it removed signal current below its
       crossover: TOT moved by -15 % to -38 % at 50 photoelectrons and ff_cold.
     - serious
     - The OTA senses ``in``, which the loop holds at vref, so no signal is removed.
     - ``lf_loop`` (row pm_lf), ``zin`` (rows zin_10meg, zin_peak)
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
