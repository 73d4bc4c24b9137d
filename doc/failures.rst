Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix. Figures name
the bench and corner that showed them, and come from schematic simulations unless an entry names
the drawn (extracted) core.

Common-gate gate below the booster's saturation
-----------------------------------------------
The first front end used a standard-threshold PMOS (pfet_01v8, L 0.15 um) as the common-gate
device. At tt it needed 0.93 V of source-gate voltage at 200 uA, so with the anode at vref the gate
had to sit near 0.17 V. The booster pushed its drain into triode, the low-frequency amplifier ran
into its upper rail and the anode settled 171 mV above vref (startup bench, tt). The common-gate
device is now an LVT PMOS, L 0.35 um, and the gate sits near 0.46 V.

Booster drive out of the amplifier's range
------------------------------------------
With a 40 um booster and a 4 um follower, the low-frequency amplifier could not lift the booster
gate far enough and the anode sat 90 mV above vref at tt. The booster was widened to 80 um and the
follower to 20 um. A resistively loaded amplifier (gain near 7) still left an error set by the
distance between its balance point and the needed level, so the load became a series RC zero that
integrates at DC and is proportional through the handover.

Low-frequency loop margin of 43 degrees
---------------------------------------
With a 2.5 uA tail and a 300 kohm zero resistor the low-frequency loop crossed over near 1 MHz
with 43 degrees of margin (lf_loop, tt), in a region where the booster loop's own response adds
lag. Smaller zero resistors made it worse (17 to 29 degrees). A 10 uA tail with 450 kohm moves the
crossover above that region. The margin is now 63 to 84 degrees over the corners.

Input impedance of 48 ohm at 10 MHz
-----------------------------------
The LVT common-gate device at 60 um gave 1/(gm (1 + A)) near 48 ohm at tt (zin). A longer booster
(L 0.25 um) reached 20 ohm but cut the booster margin at 68 pF to 61 degrees at tt and raised the
output noise ratio to 0.128. Doubling the common-gate width to 120 um gave 34.6 ohm at tt with
86 degrees of margin and a noise ratio of 0.096, and was kept. ff_cold is the tightest corner at
39.6 ohm.

Output noise ratio of 0.14
--------------------------
The noise bench listed the reference legs of the PMOS bias line (the turn-around NMOS, the PMOS
diode and the bias generator's output) among the largest contributors, because that line sets
650 uA of sources at the anode and the booster. A 190 kohm res_high_po and a 17 pF MOS capacitor
now filter the line near 50 kHz, and the ratio came down with the wider common-gate device to
0.084 to 0.096 over the corners.

Anode error at the slow corners
-------------------------------
The anode sat 19.7 mV above vref at ss_cold and 13.6 mV at ss_hot, with or without dark current
(readout_dark, startup). At 1.62 V the five-transistor amplifier output had to sit about 0.7 V
above the level of its own PMOS mirror to drive the booster through the follower, where the stage
had lost most of its DC gain. Widening the booster to 120 um and the follower to 40 um only moved
the error from 30 to 20 mV in a front-end run at ss_cold, so that change was not kept. With the
five locked corners the error reached 31 mV at ss_cold. The amplifier is now a folded cascode and
the follower a native device (nfet_03v3_nvt, 8/0.9 um) with 0.07 to 0.2 V of shift, so the output
sits at 0.70 to 0.99 V with 45 to 62 dB of gain at 1 Hz (lf_loop). The anode error with 100 uA
of dark current is 0.04 to 1.5 mV over the five corners (readout_dark).

Discriminator and bias generator
--------------------------------
Standard-threshold PMOS loads in the discriminator needed 1.45 V of source-gate voltage at
ss_cold, left the mirror node at 0.17 V and made the rising delay 4 ns. The loads and the gain
device are now LVT PMOS, and the input pair is wide enough for both offset (3.1 mV sigma over 24
tt_mm samples) and tail headroom. The vcm buffer rang with a bare 3.5 pF MOS capacitor (2 to
5 kohm peaks between 10 and 100 MHz). A damping resistor, a larger short-channel capacitor and a
45 uA sink brought the peak to 245 to 381 ohm. The injector gate at 4 um had 600 ohm at 0.5 V and
ss_hot, 15 % of its series resistor, and is now 12 um.

Transimpedance amplifier
------------------------
The first folded-cascode amplifier had too small an input pair and its NMOS sinks in triode, which
left 1.9 kohm at its input and a loop gain of 30. A wider pair and folding nodes near 0.4 V fixed
both. A large top mirror (16/1 um) put a doublet near 230 MHz and cut the margin at ff_cold to
53 degrees, so it is now 12/0.5 um. With Cf at 40 fF the FWHM was 13.9 ns at ss_hot, so Cf is
30 fF.

Booster loop unstable with a large booster
------------------------------------------
A 200/0.5 um booster at 500 uA, with a current-source load, had a DC gain near 60. The common-gate
gate pole fell below the booster loop's crossover, Zin read 6 ohm at tt and the loop phase turned
past a full revolution before the unity crossing, so the margin read 387 degrees (booster_loop,
tt). The gain above 1 MHz is now held near 15 by a 1.3 kohm resistor AC-coupled to vdd through a
20 pF MOS capacitor, while the DC gain stays high for the low-frequency loop. The margin is 74 to
80 degrees over the corners. The phase margin measurement now refuses a phase more than half a
turn away from -180 degrees at a crossing, so an unwrapping fault can no longer read as a pass.

Integrating capacitor wired as an off transistor, again
-------------------------------------------------------
The first folded-cascode amplifier took over the old capacitor line, with the MOS gate on vss.
The low-frequency loop margin read 42 degrees and, after the zero resistor was lowered, 19
degrees (lf_loop, tt). An AC run of each stage showed the amplifier flat at 57 dB down to 1 kHz
with no integration. The gate is now on the zero node and source, drain and bulk on vss. Together
with a 100 kohm zero resistor, which moves the output pole above 10 MHz, the margin is 81 to 83
degrees.

PMOS sources without headroom at 1.62 V
---------------------------------------
A 2/2 um PMOS unit for the anode source gave a saturation voltage of 0.42 to 0.52 V against the
0.52 V between vdd and the anode at 1.62 V, and its 1.6 V source-gate voltage left the turn-around
NMOS of the bias line 0.19 V. The unit is now 4/1 um (0.22 to 0.27 V), and the anode source keeps
0.3 V above saturation at ss_cold.

Folded-cascode bias
-------------------
Cascode gates from 0.5/4 um diodes put the PMOS cascode gate at 0.07 V and the folding nodes at
vdd. Each cascode gate is now a replica diode at the cascode's density shifted by a resistor. With
60 kohm the folding sources still had only 0.16 V (op, ss_cold), so the PMOS shift resistor is 130
kohm and the folding sources keep about 0.11 V above saturation at ss_cold. Long 3/4 um sinks,
taken for their low noise current, raised the mirror gate and put the diode-side PMOS cascode 120
to 208 mV into triode at the hot corners (make op). The sinks are now 12/4 um and the NMOS shift
resistor 70 kohm, and no amplifier device leaves saturation at any corner.

Degenerated booster load
------------------------
A 500 ohm resistor in the source of the booster load, meant to lower its noise current, also
lowered its source-gate voltage against the shared pb line and cut the booster current from 600 to
200 uA (op, ss_cold). The load now has its own LVT unit (2/2 um) and filter, at a quarter of the
booster gm.

Output noise after the front-end redesign
-----------------------------------------
With the new front end the noise ratio was 0.110 at ff_cold (noise), with the booster at 67 % and
its load at 15 % of the output noise power. The steps, at ff_cold on the schematic:

.. list-table::
   :header-rows: 1

   * - change
     - noise ratio
   * - booster 200/0.5 um at 800 uA, LVT load line
     - 0.0947
   * - booster 300/0.5 um, Cc 24 pF
     - 0.0916
   * - mirror input and copy at L = 1 um
     - 0.0886
   * - booster 400/0.5 um, OTA sinks 3/4 um
     - 0.0853
   * - Cc 28 pF (not kept)
     - 0.0855
   * - LVT top mirror in the TIA (not kept later)
     - 0.0857
   * - Cc 39 pF, so that alpha stays above 0.9 at every corner
     - 0.0868
   * - copy mirror at L = 1.5 um and pb sources at L = 2 um, for the baseline spread
     - 0.0835
   * - TIA top mirror back to standard threshold, OTA sinks 12/4 um
     - 0.0853

The larger copy mirror slowed its pole, which trims the noise band at the fast corners. The ratio
is now 0.063 to 0.0853 over the five corners. The binding row (0.1) is met everywhere, and the
0.085 schematic target is missed at ff_cold by 0.0003. Any slower shaping that would meet it takes
the FWHM at ss_hot over its 14 ns target (13.93 ns now). A larger Cc lowers Zin and so widens the input pole, which is why it raised the ratio
slightly. The booster's thermal noise is still about half of the output noise power.

Diode-side cascode of the TIA in triode (open)
----------------------------------------------
The TIA's top mirror is standard-threshold PMOS, whose 1.35 V source-gate voltage at ss_cold puts
the mirror node below the folding node, so the diode-side NMOS cascode sits 112 mV into triode at
ss_cold and 115 mV at ss_hot (make op). It sits on the diode side, so it only moves the mirror's
systematic offset, and every TIA figure is met. The output-side cascode sits at the edge of
saturation at ss_cold without dark current (-4 mV, ``make op`` on tree 647d022). Two changes were
tried and not kept:

- an LVT top mirror cleared ss_cold but put the diode-side PMOS cascode into triode at tt, ss_hot
  and ff_hot (323 mV at ff_hot);
- a diode of twice the width for the NMOS cascode gate (folding nodes 0.1 V lower) cleared both
  corners but raised the FWHM at ss_hot from 13.93 to 14.12 ns, over the 14 ns schematic target.

vcm buffer margin and headroom
------------------------------
The vcm buffer had 56 to 59 degrees of margin (vcm_loop), and at ff_hot its follower current
source was in triode, which left 26 dB of DC loop gain and 222 ohm at rest. A smaller damping
resistor (about 260 ohm) moved the decoupling zero under the crossover, a narrower shunt centred
the drive node, and the follower source got its own diode at half the overdrive. The margin is 70
to 74 degrees.

Planted Cc fault against the 10 MHz row
---------------------------------------
Once Cc was raised to 39 pF to keep alpha above 0.9 at every corner, a Cc at a tenth of its area
no longer failed zin_10meg: the faulted core gave 36.7 ohm at 10 MHz at ff_hot, against 40 ohm,
because the booster still sees most of the anode through 3.9 pF. It gives 41.7 ohm on the Zin
peak (zin, ff_hot), so the fault is judged by zin_peak. Cc was not made smaller to catch it.
Once the core was drawn, the fault changes both the schematic and the drawn units, and the
extracted core gives 45.0 ohm at 10 MHz at ff_hot, so it is judged by zin_10meg again.

Baseline spread over mismatch samples
-------------------------------------
The first 40-sample yield run at ss_cold gave a baseline sigma of 11.4 mV at tia_out against the
5 mV budget, although every sample passed. Almost all of it was the spread of vcm (11.6 mV), which
the beta multiplier's PMOS mirror and reference device set with a gain near 2.7. The multiplier now
has a ratio of 16 on 12/12 um units, a 48/16 um mirror and wide resistors, and vcm spreads by
1.8 mV. The rest came from the copy ratio and the pb sources, now at four times their area (copy
mirror at L = 1.5 um, pb sources at L = 2 um), and from the TIA input pair, which is unchanged. The
spread of that run is in the README.

Amplifier offset over mismatch samples
--------------------------------------
The first matching run of the front-end core (30 fixed-seed samples at tt, schematic) put the
anode between -7.5 and 9.3 mV of vref, with a sigma of 4.4 mV, against the 10 mV budget. On the
drawn core with the same amplifier 2 of 30 samples fell outside, at up to 14.9 mV. The folding
sources at L = 1 um gave most of it, ahead of the input pair and the mirror sinks. The folding
sources, their bias diode and the NMOS cascode leg moved to L = 4 um at the same W/L, the input
pair to 20/2 um and the sinks to 24/8 um. The anode offset sigma is 1.3 mV on the schematic, and
the low-frequency loop keeps 79 to 81 degrees of margin.

Matched rows with their ports cut off
-------------------------------------
In the first drawing of the matched rows, the wires that bring `in` and `n` to the row's edges
stopped one stripe short of the straps. The LVS report showed three stripes on nets of their own.
Each wire now starts on the strap's first or last stripe.

Dummy gates
-----------
A dummy finger whose gate is left unconnected is a device with a floating gate, and LVS fails on
it. The dummies of the mirror rows tie their gates to the guard ring. In the amplifier's input
pair a dummy's inner stripe is a source of the pair, so a dummy with its gate on vss is a real
device on `tail`. Those dummies have gate, source and drain on `tail`.

MIM units clamped at 30 um
--------------------------
The kit's MIM generator clamps w and l to 30 um by default, and a 70 um unit came out at 30 um.
The kit's rules set no maximum, so the units are drawn with wmax and lmax of 70 um.

Via3 that drew nothing
----------------------
The first via3 procedure passed a 0.28 um box to the kit's via3 procedure, which needs 0.32 um, prints
an error and paints nothing. The procedure now passes 0.32 um.

Guard-ring vias on a PMOS capacitor
-----------------------------------
Asking the PMOS generator for ring contacts on the top side together with the left and right
sides gave m1 and mcon spacing errors at the top corners. The filter capacitors use side contacts
only, and their side m1 is carried up to the vdd rail.

Metal-3 spacing beside the input stage
--------------------------------------
The `in` wire that runs from the input stage to the rows first passed 0.15 um from the stage's
own m3 near its right edge (Magic and KLayout m3.2). It now runs 0.35 um away, with the `pl` and
`m` wires moved out alike.

Amplifier output out of reach after extraction
----------------------------------------------
The first channel run on the drawn core gave no value for pm_lf at any corner. The lf_loop deck
also printed the amplifier's output through a net inside fe_core, and the probe was not mapped to
the extracted netlist through the open channel, so ngspice stopped. The deck now prints the
follower output and the loop gain at the port fo, and pm_lf is 78.7 to 80.2 degrees.

Dummy tie beside a ring via
---------------------------
In the first mirror row, the m1 that ties a dummy's gate to the guard ring ran 0.02 um from the
via that joins the ring to the source strap (Magic and KLayout m1.2). The ring vias now sit on
source stripes away from the end fingers.

Comparator kick-back on tia_out
-------------------------------
The first discriminator had its input pair's gate on tia_out, and its drains swung by about a volt
when it fired. With the threshold at half A1, tia_out moved by 34.5 mV (23 % of A1) at the firing
edge against the idle comparator (pulse, tt, three runs with only vth changed). A1 fell from 150.8
to 144.0 mV and the FWHM rose from 9.50 to 10.72 ns. The pulse bench's fixed 0.8 V threshold fired
near the peak at three corners and notched the pulse, and its FWHM at tt read 11.44 ns. The inputs
now go through matched native followers into a native pair with diode loads, whose drains move by
about 0.25 V. The kick-back is 0.17 to 0.46 % of A1 over the five corners (kickback bench of the
CI run recorded in the README, extracted core, other blocks schematic). The comparator draws
189 uA at rest at tt against 80 uA before, both with its 10 uA reference, and its input capacitance
is 50 fF against 52 fF at 1 MHz (schematic, a single deck with both comparators at tt). Its rising
delay on the 1 photoelectron pulse went from 1.66 to 3.14 ns at tt (the model bench's comparator
block run), and the 1 photoelectron TOT at tt from 12.15 to 10.12 ns.

Comparator input follower in the amplifier fit
----------------------------------------------
With the follower on tia_out the model bench stopped at ff_cold. The fit of the amplifier's output
admittance gave g_o = -0.044 uS, because a follower driving a capacitive load has a negative input
conductance at high frequency (-5 uS at 100 MHz at tt, from the same single deck). The fit now
reports a negative g_o and takes 0. The feedback conductance 1/Rf is near 17 uS, so the loss is
not seen in the model's output.

make on a fresh clone
---------------------
On a fresh clone with an empty HOME, ``make`` stopped with "layout of fe_core: there is no file
build/layout/fe_core.gds", because the readout target ran the channel without building the
layout that it simulates. ``make`` and ``make sim`` now build the layout first.

Model against transistors
-------------------------
The model's TOT is held to the transistors' at 1 to 50 photoelectrons (model_tot, at most 10 %).
Six attempts are recorded here. The sixth meets the row with every block drawn.

1. A linear chain: Zin with the sensor, the conveyor's pole, the canceller's transfer, the
   transimpedance with two poles and a tanh on its output, and an ideal comparator. 50.9 % at tt:
   at 50 photoelectrons the model gave 23 ns against 47 ns. On transistors the amplifier sits at
   its rail while its input falls to 0.33 V and the canceller's capacitor takes charge, and the
   output leaves the rail only when that charge is back. A tanh after a linear chain holds no
   charge.
2. The canceller and the amplifier as networks on node voltages (R1 || C1, R2, the feedback, the
   amplifier's input capacitance, a saturating amplifier), and the comparator's two delays from a
   block run. tt 6.2 %, ss_cold 6.1 %, ss_hot 6.6 %, ff_hot 5.8 %, ff_cold 13.0 %: at 50
   photoelectrons the model was short at every corner. The copy node fell far below vss in the
   model, where on transistors the copy leaves saturation near 0.12 V.
3. The copy's current against its node voltage from a block run with the node held (knee, output
   conductance, subtraction current), vcm's output impedance from its own block run, the amplifier
   as a transconductor into its output node, and the comparator's kick back into tia_out. With
   these the model follows the 1 photoelectron pulse on transistors within a few millivolts, and
   tt, ss_cold, ss_hot and ff_hot are within 7.2 % in the recorded CI run. ff_cold stays at 15.6
   to 18.8 % (rounded or tanh knee), the model long at 50 photoelectrons. After the amplifier leaves its rail, the
   current that it must still supply through Rf is the difference between the copy's pull and
   R2's return, two currents near 100 uA. The copy's knee as fitted is 2 to 4 uA off its
   simulated curve between 0.2 and 0.4 V, which moves the 50 photoelectron TOT by 15 % there.

Checks run once outside CI at ff_cold, 50 photoelectrons (transistors 41.5 ns, model 48.0 ns):

- the transistors' copy current, fed into the model's copy node in place of the model's copy: 43.0 ns,
  so the canceller, amplifier and discriminator of the model hold;
- the transistors' copy current into a held node, with the model's knee and output conductance: 47.5
  ns, so the conveyor's current is not the cause;
- the copy's gain into a held node with the node's own 0.13 pF added to the model: 15.1 %.

On transistors the copy pulls 3 to 5 uA more in the tail than its DC curves at the same node voltage
and anode current, and the model's fitted curve sits on the other side of them.

Cause: the copy's pull in the tail is not a static function of its node voltage to the 1 uA that this
difference needs. The third attempt's copy was also fitted at two anode currents about a held node of
0.69 V at every corner, where vcm spans 0.65 to 0.71 V.

4. The model in three modules (front end, copy, back end) joined by ``model/ingtot_model.spice``. The
   copy's DC curves are fitted over six anode currents from 0 to 600 uA, with channel-length
   modulation and the copy's rest current, about a node held at the corner's vcm, and the bench prints
   the worst residual. Below its knee the copy holds a charge fitted from AC runs of the held node.
   The amplifier's rail and the comparator's switching point are separate parameters, and tau2 sets
   the canceller's node. On the extracted core with the first comparator (model bench and
   ``make replay``, tree cc7cc84): tt 5.5 %, ss_cold 5.6 %, ss_hot 2.1 %, ff_hot 3.8 %, and ff_cold
   11.1 % (46.15 against 41.53 ns at 50 photoelectrons). The replay at ff_cold split the 4.6 ns
   as 2.5 ns in the model's back end (the transistors' copy current into it gives 43.98 ns), 0.9 ns
   in the copy's pull beyond its DC curves and charge, and 1.2 ns in its fitted knee. The cause of
   the back end's share was not found.

The same model, fitted in the same way, meets the row at every corner once the comparator sits
behind its followers (Comparator kick-back on tia_out): tt 6.1 %, ss_cold 4.2 %, ss_hot 5.5 %, ff_cold
8.8 % and ff_hot 3.3 % (``make replay``, tree 00a9532). At ff_cold the worst point moved to
1 photoelectron, and the 50 photoelectron error fell from 11.1 to 5.3 % (44.91 against 42.63 ns).

5. With every block drawn, the comparator's delays from its block run grew to 4.64 ns (rising) and
   5.67 ns (falling) at tt, from 3.14 and 3.60 ns, and model_tot missed: 16.2 % at tt and 21.9 % at
   ff_cold, both worst at 1 photoelectron (CI run of tree 8bb1d08). The model's comparator was one
   lag that reached half the supply after the delay. A lag that long smears a pulse only a few
   delays wide, so the model's output turned before it reached the rail and the TOT came short. The
   comparator is now two equal lags in a row with the same median delay, whose step is far sharper.
   Four lags made the solver stall at 50 photoelectrons. In the CI run of tree 6caa9fc the row reads
   6.5 % at tt, 14.3 % at ss_cold, 7.8 % at ss_hot, 9.0 % at ff_cold and 1.4 % at ff_hot, and it
   stays in the pending list. At ss_cold the transistors' tia_out is above the threshold for 8.35 ns
   at 1 photoelectron and the model's for 10.09 ns, with a peak of 122.9 against 110.3 mV, while
   the comparator's share (TOT less that width) is 1.27 ns on transistors and 0.91 ns in the model.
   ``make replay`` at ss_cold gives 11.01 ns with the transistors' copy current in the model's back
   end, against 9.62 ns on transistors. Yet the model's back end and the transistors' canceller,
   stage and comparator, each driven at n by the same 6 uA current with a 1 ns rise and a 40 ns
   decay, peak at 121.4 and 122.8 mV at ss_cold (one deck on that run's cells and cards, outside the
   project). The one-lag comparator had hidden the error at ss_cold (4.7 % there).
6. The replay's runs showed the cause: at ss_cold the model's tia_out baseline sat 14.5 mV above the
   transistors' (0.6997 against 0.6852 V) even with the transistors' own copy current, so the
   threshold sat lower on the model's pulse. The transistors' stage carries a systematic offset that
   moves with the corner (its diode-side cascode leaves saturation at the slow corners). The model's
   amplifier now has an input offset v_os, set from two runs of the model at rest so that its
   baseline equals the transistors' mismatch-free one (-7.3 mV at ss_cold, -0.14 mV at tt). No TOT
   data enters it. The clean-clone CI run of tree ec8b44c gives 6.5 % at tt, 6.3 % at ss_cold,
   2.9 % at ss_hot, 9.0 % at ff_cold and 1.4 % at ff_hot.

The copy's block run first
left tia_out and tot_out floating, which made every operating point singular, so ngspice fell back to
a transient operating point at each step. Both outputs are now held by 0 V sources.

A hand-run ngspice does not find the kit's OSDI settings unless SPICE_USERINIT_DIR points at the
folder of the run's ``.spiceinit`` (``spice/`` of a signoff run folder).

Drawing the blocks
------------------
These were met while each block was drawn and were mended before it passed DRC and LVS
(``signoff run`` of its own configuration, ``--only drawn``).

- A shared procedure named ``snap`` replaced Magic's command of that name, which the kit's device
  generator calls, so every generated device came out empty. The procedure is now ``on_grid``.
- The native device's gate pads sit 2.5 nm off the 5 nm grid. A via box there rounded to 0.255 um,
  and the kit's via routine skipped it with no more than a printed line, so the comparator's inm
  was open in LVS. Gate heights are snapped now, and ``make layout`` fails on that line.
- The kit's generator alternates the gate contacts of 0.15 um fingers between the two sides, which
  left m1 spacing and area faults under the gate bars of the canceller's bypass gate and the
  injector's transmission gate. Both are one-finger devices now.
- R1 was drawn as six straight strips in series between two dummy strips, and LVS compared their
  merged 49.3 um with the schematic's single 54.3 um resistor. Each strip has its own heads, about
  685 ohm at 0.35 um in the kit's model, so the schematic now holds the same six strips of 8.22 um,
  which give the single resistor's 50.3 kohm.
- Dummy MIM units and the contact of C1's top plate sat closer than 1.2 um to C1's bottom plate
  (capm.2b), and a port's m3 closer than 1.34 um to the capacitor (capm.11). They were moved out.
- In the transimpedance stage, dummy gates floated where a device had gate pads on one side only,
  the pair's ring vias collided at its corners, a drain via sat too close to the vcn diode's gate
  bar, the output's m3 landing was 0.35 um from the feedback capacitor's bottom plate, and Rf's
  snake extracted 58.35 um for 60 um, because Magic counts its three bends 3.77 um short. Each was
  mended in the script, and the snake's segments are 15.94 um.
- In the reference, the contacts of its 1.41 um snakes landed inside the resistor body, because the
  shared contact procedure knew only the 0.35 um generator, which puts its end contacts inside the
  end fingers. The procedure now takes the wider generators' contacts 1.08 um inside the outline.
  The dummy units' gates floated on rings drawn in li only, one 12-finger decoupling capacitor put
  n-diffusion 26 um from its ring (LU.2), and the unused top gate pad of the shunt was under the m1
  area rule. The rings carry m1 and vias now, the capacitor is two halves of six 100 um fingers in
  one shared ring, and the pad has a gate bar.

Drawing the macro
-----------------
- Each block's supply rail had its own m5 strap across the macro, but the straps of one supply met
  only inside the blocks that they serve, so LVS found vdd in five pieces. An m4 trunk at each edge
  of the macro, vdd at the left and vss at the right, now joins every strap of its supply.
- The first pair of abutted macros lost the resistor and implant layers of every subcell in its
  GDS (rpm.1a in DRC, every resistor extracted as res_generic_po), because Magic drops such layers
  on a second GDS write in one session. ``layout/ingtot_pair.tcl`` now writes the pair in a run of
  its own.
- The pair's pins landed at twice their place, because Magic's ``box`` without a unit reads lambda
  while ``box values`` reports internal units. The pair script now works in um.
- The LEF's size came out twice the macro's, since the FIXED_BBOX property is read in lambda. The
  script halves the box values that it writes there.
- The top-level script kept each block's origin and its port boxes in one array, and the port x of
  the canceller and of the amplifier overwrote the block's x. Ports have keys of their own now.
- Magic's hierarchical extraction of the macro gave negative capacitance on n, x and vcm in the top
  cell, since it corrects there for what the top-level wires shield in the blocks. The wire loads
  of the channel benches are therefore each net's capacitance in the flat extraction of the macro
  less what the extracted leaves hold on the same ports (``make wires``).

Comparator kick-back on the drawn macro
---------------------------------------
The first drawn macro met function_all and fwhm_1pe, but its 1 photoelectron pulse undershot by
8.4 % of A1 at tt against 6.8 % with the comparator idle. The kick-back bench run on the whole
extracted macro gave 4.45 % of A1 at tt, against 0.27 % for the extracted leaves with lumped wire
loads. tot_out rose to the top edge in the left channel, beside vref, ib_ota, the injection
capacitor's plate and in. Removing its couplings from the extracted netlist one by one showed the
share of each: 1.9 fF to vref gave 1.4 % of A1 and 0.74 fF to ib_ota 0.7 %, and the rest came from
the plate, in and the reference's decoupling node. A second route along the gap under the injector
was worse (5.8 %), because it passed the injection capacitor's bottom plates, which are in: 1.3 fF
there alone gave 5.2 %. tot_out now leaves the comparator over the empty part of the signal row and
rises over the reference, whose nodes under it hold picofarads: 0.68 % at tt and 0.77 % at
ff_cold. The macro's configuration holds a kick-back row of its own since.

Canceller zero on the drawn canceller
-------------------------------------
With every leaf drawn, canceller_zero read 83.97 ns at ff_hot against its 82 ns limit (61.96 ns at
tt, against 58.9 ns for the schematic). The extraction adds about 59 fF between n and x to C1's
1.09 pF, 5.4 % more, around the plates and over the top plate's contact. C1 is now 22.4 um square
in the drawing and the schematic: 58.8 ns at tt, 79.7 ns at ff_hot and 42.1 ns at ss_cold
(canceller bench of ``pz_filter.toml``, one corner at a time).

Sum outputs
-----------
- The steering ramp's first starved sink, 0.42 by 20 um, left the channel with no operating point
  at ss_cold (every node NaN), although tt ran. The sinks are now 0.42 by 10 um (NMOS) and 0.42
  by 5 um (PMOS), about 0.2 uA, and the ramp capacitor is doubled instead.
- The first ramp moved the copies' current in 0.41 us at tt, since the MOS capacitor is small
  below threshold. With 1.7 pF the edge takes 0.5 to 0.8 us rising and 0.85 to 1.3 us falling
  (10 to 90 % of 37 uA, schematic, tt, ss_cold and ff_cold).
- In the drawn sum stage a via on the starved PMOS's 0.42 um drain stripe touched its gate pad on
  pb, and vias on each stripe of the 0.15 um ramp devices broke m2 spacing. The ramp sources now
  join their starved devices with an m1 jumper across the rings' sides.
- A drop path that ended 0.25 um below the rows cell moved the whole cell up when it was placed by
  its bounding box. The path now ends inside the cell.
- The summing amplifier's servo output copies were narrow devices, whose lower threshold left the
  canceller input 60 mV off vcm. Each copy is now one 2 um finger against four-finger diodes
  (under 2 mV).
- With ideal current sinks on the lines, the amplifier's operating point could settle with a line
  near -18 V and its input source off. The loop bench starts its lines at vref with a nodeset.
  Real channel outputs cannot pull a line below vss, and the pixel bench needs none.
- A vcm taken from a divider on the low-gain line gave the amplifier a second state with the lines
  low, and a vcm from ib through a resistor rose with the gain and left no swing at ss_hot and
  ff_hot. vcm is now 0.6 of an NMOS diode's vgs (0.43 to 0.47 V).
- Long servo mirrors put poles near 5 MHz into the servo loop. They are at L = 1 um.
- Both gains of the summing amplifier first shared their bias lines and vcm. Pulsed together from
  the channel, the saturated high-gain output kicked them, and the low gain read 3.6 instead of
  5.2 mV per photoelectron at tt (35 % off linear at 100 photoelectrons). Each gain has its own
  bias lines now.
- The drawn fe_core holds the sum copies flattened, so the pixel bench's idle output stages found
  no sum_copy subcircuit in the channel's netlist. The bench includes the cell file itself.
- The first clean-clone run with the sum outputs (tree 85a73c0) gave no noise figure at ff_cold
  with sum_en at 1: the two native steering switches, fully on in triode, return NaN thermal noise
  in ngspice's .noise there. With sum_en at 0, where they are off, the row is met at every corner.
  The row stands in the pending list until the switches are held in saturation.
- The same run missed the high gain's linearity at ss_cold (6.69 %) and ff_cold (5.13 %). With an
  ideal current pulse the summing amplifier is linear within 1.2 % at ss_cold. The channel's line
  current grows 1.9 % in peak per photoelectron from 1 to 20 and sharpens as its input pole
  quickens, and the amplifier's short shaping (1.2 ns of feedback) turned that into amplitude. With
  80 fF of feedback (2.3 ns) the CI run of tree 9227956 gives the high gain at most 3.98 % at every
  corner, but the low gain 5.18 % at ff_hot. The low gain's row stands in the pending list.
- Under the enable fault, the sum bench's enabled runs put nothing on the lines, so the disabled
  share against the enabled charge had no reference and the run gave no value instead of a failed
  row. The share now has a bench of its own (``sum_share``) and is taken against the copy's nominal
  share of the anode charge. The fault reads 100.5 % at tt.
