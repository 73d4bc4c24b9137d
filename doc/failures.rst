Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix. Figures name
the bench and corner that showed them, and all come from schematic simulations.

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

Anode error at the slow corners (open)
--------------------------------------
The anode sits 19.7 mV above vref at ss_cold and 13.6 mV at ss_hot, with or without dark current
(readout_dark, startup). At 1.62 V the amplifier output must sit about 0.7 V above the level of
its own PMOS mirror to drive the booster through the follower, where the five-transistor stage has
lost most of its DC gain. Widening the booster to 120 um and the follower to 40 um only moved the
error from 30 to 20 mV in a front-end run at ss_cold, so that change was not kept. The fix is the
folded-cascode amplifier, whose output range reaches that level with its gain intact.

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
