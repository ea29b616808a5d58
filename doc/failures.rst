Design failures
===============

These faults were met while the blocks were designed and simulated, and each is
fixed in the current schematic. Read them before you change a block or write a
bench, because most of them come back in the same form. Every figure comes from
the run given under Run, on the schematic.

Sense bank current three times too high
---------------------------------------

:Symptom: iout read 18.8 mA at code 128 against 6.4 mA.
:Cause: The kit's combined pw2dn diode, placed on each branch's isolated
   p-well, carries a series resistance of 900e-12 Ω over its area in µm², a
   fraction of a picoohm. ngspice then loses about 1e-4 A at every node it
   touches (0.87 mV across a 10 Ω resistor in series with one diode, whatever
   the junction's bias), so the well carried milliamperes. It was first taken
   for a diode placed the wrong way round.
:Fix: The junction is the kit's noresistor model of the same diode
   (``spice/well_junction.spice`` sets its corner multipliers from the
   combined library), placed in aubris_core on each tap with the drawn
   pocket's area and perimeter. It carries 57 pA on the MSB's well at ff_hot.
:Run: A sense-bank check with a bench amplifier, tt. A single diode behind
   10 Ω at ff_hot, with each model.

Kelvin taps lose their weighting
--------------------------------

:Symptom: The taps were no longer weighted like the branches.
:Cause: Every Kelvin tap line had the same resistance (16 Ω). Each line is in
   series with a tap switch whose resistance scales as 1/2^i (4 Ω for the
   MSB), so the line dominates the upper bits.
:Fix: The resistance of each line scales with its branch's weight. Inside the
   drawn bank the lines are metal, and the estimated line from the bank to
   its switch is part of branch_switch.
:Run: The same sense-bank check, tt.

DC sweep needs gmin stepping at every code
------------------------------------------

:Symptom: Every code of the ``dnl`` sweep needed dynamic gmin stepping, at
   442 Newton iterations a point, and a run took 3 to 4.5 minutes. After the
   enable inputs were made to move linearly between codes, with three steps
   between codes, tt ran in 1 min 50 s, but ff_hot still needed gmin stepping
   at many points and a run did not end in 12 minutes.
:Cause: A point of the sweep starts from the solution of the point before,
   from which the loop does not converge directly.
:Fix: Each code is a fresh operating point from a ``.nodeset`` of vgate and
   vsense after a ``reset``. No code needs gmin stepping, and a run takes
   about 4 minutes of CPU at ff_hot.
:Run: ``dnl``, tt and ff_hot.

Full-scale current reads low
----------------------------

:Symptom: The full-scale current read 9.55 mA against 12.78 mA.
:Cause: The measurement window opened before the code synchroniser had passed
   the new code, which takes 5 clocks (2.5 us).
:Fix: Each code step lasts 6 us.
:Run: ``top``, tt.

Control vectors lost after an analysis
--------------------------------------

:Symptom: Results kept in the ``.control`` block were missing when they were
   printed.
:Cause: A vector named with a plot prefix (``let const.x``) is made in the
   current plot, not in ``const``, and is lost with that plot.
:Fix: Result vectors are made before the first analysis.
:Run: ``r1`` and ``dnl``, tt.

Comparisons in let lines misread
--------------------------------

:Symptom: ``let`` lines that compared two values gave wrong results.
:Cause: ngspice reads ``<`` and ``>`` in a ``let`` line as redirection.
:Fix: Comparisons use ``lt`` and ``gt``.
:Run: ``r1`` and ``dnl``, tt.

Transconductor gain collapses at ss_cold
----------------------------------------

:Symptom: The gain of gm_ota fell to 60 dB.
:Cause: PMOS cascodes at L = 2 µm fall in a model bin with 22 nA of
   impact-ionisation current at -40 °C.
:Fix: The PMOS cascodes are L = 5 µm. The gain is 96.5 dB.
:Run: ``ota``, ss_cold.

Transconductor gain low at 0.9 V output
---------------------------------------

:Symptom: The gain at 0.9 V output was 66.5 dB.
:Cause: The NMOS cascodes at L = 1 µm were near triode.
:Fix: The NMOS cascodes are L = 3 µm, and their bias generators follow the
   devices over temperature. The gain is 76.8 dB or more.
:Run: ``ota``, ff_hot.

Trim cells with nf do not scale
-------------------------------

:Symptom: A 16-finger device gave 7.3 times the unit current.
:Cause: The PDK picks the model bin and the threshold shift from the total W,
   so fingers are not copies of the unit.
:Fix: The trim DAC is built from identical unit instances.
:Run: ``ota`` (corner not recorded).

Long devices do not simulate
----------------------------

:Symptom: A device at L = 25 µm would not simulate.
:Cause: The models stop at L = 20 µm.
:Fix: No device is longer than 20 µm.
:Run: ``ota`` (corner not recorded).

Pre-trim offset near its limit
------------------------------

:Symptom: The pre-trim offset sigma was 0.91 mV with an input pair of
   700 µm², close to the 1.0 mV allowed.
:Cause: The input pair and the folding sinks set the threshold mismatch.
:Fix: The input pair is 980 µm² each and the folding sinks are 648 µm². The
   sigma is 0.785 mV.
:Run: ``ota`` with mismatch, tt.

False operating point in the transconductor servo
-------------------------------------------------

:Symptom: The DC servo of the ``ota`` bench converged with inm near 2 kV.
:Cause: The servo's correction was not bounded.
:Fix: The correction is limited to ±50 mV.
:Run: ``ota`` (corner not recorded).

Latch decides at random at ±5 mV
--------------------------------

:Symptom: The StrongARM decided at random with ±5 mV at its input.
:Cause: The default tolerances are too loose for 3.3 V nodes.
:Fix: The bench sets reltol 1e-4, abstol 1e-14 and vntol 1e-7.
:Run: ``latch`` (corner not recorded).

Latch offset too large
----------------------

:Symptom: The latch offset sigma was 3.3 mV with a 10/1 input pair.
:Cause: The input pair and the cross-coupled pairs set the threshold
   mismatch.
:Fix: The input pair is widened to 16/1.5 and the cross-coupled pairs are
   L = 1 µm. The sigma is 1.9 mV.
:Run: ``latch`` with mismatch (corner not recorded).

Power-on reset draws too much current
-------------------------------------

:Symptom: por drew 24.9 uA.
:Cause: Long-channel pull-downs gated from AVDD.
:Fix: An inverter driven by the comparator output replaces them. por draws
   15.5 uA.
:Run: ``por``, tt.

Negative hysteresis in the power-on reset
-----------------------------------------

:Symptom: The hysteresis of por was -14 mV.
:Cause: Switching divider taps kicked charge into the comparator input.
:Fix: power_good shorts the top 10 kΩ of the divider through a PMOS. The
   hysteresis is 121 mV.
:Run: ``por``, ss_cold.

vgate and vcompare no longer matched
------------------------------------

:Symptom: The capacitance on vgate and on vcompare differed by 32 fF.
:Cause: The output capacitance of gm_ota changed with its sizing.
:Fix: The reference MIM capacitor is resized from 13.2 to 13.8 µm.
:Run: ``calsw`` (corner not recorded).

Timestep too small in the co-simulation
---------------------------------------

:Symptom: ngspice stopped with "timestep too small" at 8.25 us.
:Cause: A clock edge at 250 ns fell on the 2 ns step grid.
:Fix: The clock starts at 137 ns.
:Run: ``cosim`` (corner not recorded).

Reset test passes without reset
-------------------------------

:Symptom: A reset test passed although reset was never applied.
:Cause: Icarus saw no edge on an rst_n that started at 0.
:Fix: rst_n starts as x.
:Run: ``sar_rtl`` (RTL, no corner).

Rounding cases expect the wrong code
------------------------------------

:Symptom: Two rounding cases of the Icarus bench expected the wrong code.
:Cause: The expected codes were rounded the wrong way. An offset of +0.6 LSB
   is nearest to code 16, not 17.
:Fix: The expected codes are corrected.
:Run: ``sar_rtl`` (RTL, no corner).

Noise bench writes nothing
--------------------------

:Symptom: ``wrdata`` refused to write the switch conductances, saying that two
   vectors had different lengths.
:Cause: ``kelvin`` is a constant of ngspice's own (-273.15), so a vector of
   that name was never made in the new plot.
:Fix: The vector is called ``tap_line``.
:Run: ``noise``, tt.

Known-answer tap run stopped after the code bench changed
---------------------------------------------------------

:Symptom: ``r1`` stopped with an error on ``alter ven0``.
:Cause: The enable inputs of ``core_bench.inc`` became B sources decoded from
   ``code_level``, so the source ``Ven0`` no longer existed.
:Fix: ``r1`` sets ``vcode`` to 128 and 129.
:Run: ``r1``, tt.

Drift search never released zero
--------------------------------

:Symptom: In the first ``drift`` run, vgate did not integrate and the search
   ended on trim code 11 with a residual of 1.43 mV.
:Cause: At code 0 the bench's ``Bzero`` holds zero high whatever the search
   asks for.
:Fix: The search runs with the code level at 256, which decodes to no enable
   and leaves zero to the search.
:Run: ``drift``, tt.

Drift bench closed the loop on the last trial code
--------------------------------------------------

:Symptom: A sample reported trim code 14 but the residual of code 15, and the
   residuals were 0.21 to 0.39 mV.
:Cause: The closed-loop measurement kept the trim sources of the last trial
   instead of the code that the search kept.
:Fix: The trim sources are set to the kept code before the loop is closed.
   The residuals fell to 0.009 to 0.117 mV.
:Run: ``drift`` with 4 samples, tt.

Latch threshold bench wrote no file
-----------------------------------

:Symptom: ngspice stopped with "Option 'singlescale' not possible" and
   ``latch_cal.txt`` was missing.
:Cause: A results vector copied into the output plot under its own name
   reused the original vector, whose length differed.
:Fix: Working vectors are named ``trial_*`` and copied under new names.
:Run: ``latch_cal``, tt.

Latch threshold bench printed every measure as a figure
-------------------------------------------------------

:Symptom: ``meas`` refused ``find v(vref) - v(vsense)``, and every other
   ``meas`` printed a ``name = value`` line that the sign-off took as a figure.
:Cause: ``meas`` takes no expression, and every line of that form is a figure.
:Fix: Each trial's waveforms are put on a 2 ns grid with ``linearize`` and read
   by index, so no ``meas`` is left.
:Run: ``latch_cal``, tt.

Model bench found no noise plot
-------------------------------

:Symptom: The model's transconductor deck stopped with "no such plot named
   noise1".
:Cause: ngspice numbers its plots across the whole run, so after 13 operating
   points the noise plot was ``noise13``.
:Fix: The noise analysis runs first.
:Run: ``model``, tt.


Branches on before power_good
-----------------------------

:Symptom: iout reached 14.4 mA, above full scale, while AVDD ramped through
   0.2 to 0.9 V, before power_good and at any code. The AVDD source sank
   0.26 mA at t = 0.
:Cause: vref_por, present from t = 0, reached vgate through the PMOS of the
   zero switches, whose n-wells sat on the low AVDD and fed it. The gate
   transmission gates passed vgate to every branch while the gate clamps had
   no gate drive.
:Fix: The zero switches are NMOS only. The largest iout before power_good is
   1.27 uA at tt, and the AVDD source carries -6 pA at t = 0.
:Run: ``ramp``, tt, with vref_por and ibias on from the start.

power_good without vref_por
---------------------------

:Symptom: With vref_por held at 0 V, power_good rose with AVDD at 2.0 V, the
   search ran with the trim DAC and the zero switches at 0 V, and once vref_por
   arrived the code-128 current stayed 3.3 % high.
:Cause: The AVDD comparator and the DVDD detector of por read good when their
   vref_por device is off.
:Fix: A third input of the power_good gate comes from a detector that
   conducts only while vref_por is above about 1.0 V and ibias flows.
   power_good falls again when either goes away, so the calibration reruns.
:Run: ``late_ref`` and ``por`` at tt, ss_cold and ff_hot.

power_good followed AVDD without vref_por
-----------------------------------------

:Symptom: With vref_por absent, power_good followed AVDD up to 0.87 V at
   ff_hot.
:Cause: The detector's first pull-up was a PMOS with its gate on ground, which
   is off while AVDD is below its threshold.
:Fix: The pull-up is a resistor. power_good stays below 6 mV.
:Run: ``por``, ff_hot.

Release at a fifth of ibias
---------------------------

:Symptom: With ibias arriving late, power_good rose at about 20 % of ibias,
   before the bench's source had reached half its current.
:Cause: The detector's nbias device (w 4, l 4) pulled its node low at a small
   fraction of the bias current.
:Fix: The device is w 2, l 8 and releases at 31 to 50 % of ibias.
:Run: ``late_ref``, tt.

Detector pull-up without a temperature coefficient
--------------------------------------------------

:Symptom: The detector's 2.4 MΩ pull-up was first a res_xhigh_po.
:Cause: res_xhigh_po loses its temperature coefficient in ngspice, so its
   corners were not those of the kit.
:Fix: The pull-up is a res_high_po of the same value (w 0.35, l 2414). The
   rising threshold and hysteresis of por stay at 2.72 V and 120 mV at tt.
:Run: ``por`` at tt, ss_cold and ff_hot.

p-select lost over the resistor array
-------------------------------------

:Symptom: LVS found no res_high_po in the layout, yet DRC passed.
:Cause: The p-select over the array was dropped when the substrate ring was
   redrawn, and Magic reads the resistors as plain poly without it.
:Fix: p-select covers the array again.
:Run: ``signoff run signoff/sense_bank.toml --only drc,lvs``.

Latch-up rule in the deep n-well
--------------------------------

:Symptom: Magic reported 140 LU.2.1 errors (n-diffusion in deep n-well more
   than 15 µm from a p-tap).
:Cause: The body ties sat only at the ends of 83 µm finger stacks.
:Fix: A tap ring around every stack, joined to the source strips.
:Run: The same.

Overlapping cuts at the tap ring corners
----------------------------------------

:Symptom: The KLayout deck reported licon.1, licon.2, ct.1 and ct.2 errors.
:Cause: Overlapping tap bands each carried their own cut arrays.
:Fix: The bands are separate, and the side arrays stop 0.25 µm from their
   ends.
:Run: The same.

avdd shorted to the collectors
------------------------------

:Symptom: LVS reported the ports avdd and tap7 shorted.
:Cause: The avdd riser ran up the ring's side band, with via1 onto the bit-6
   strap.
:Fix: The riser leaves from the bottom band.
:Run: The same.

Tap ports floating in the schematic
-----------------------------------

:Symptom: LVS found 19 nets in the layout and 27 in the schematic.
:Cause: With the Kelvin line resistors gone from the schematic, its tap ports
   joined nothing, while in the layout each tap and its collector are one
   net.
:Fix: The schematic names each collector ``tap<i>``.
:Run: The same.

Strap ground figure grows with a finer network
----------------------------------------------

:Symptom: The MSB's ground part went from 11.9 to 16.4 mΩ as the strap
   network was split into lanes from none to 0.5 µm.
:Cause: Each vss label was a point contact on a 7 µm plate, and the spreading
   resistance into a point grows without limit as the network is refined.
:Fix: A label lands across its strap's width, and a cut array keeps its
   drawn extent. The figures then hold within 5 %.
:Run: ``python3 -m aubris.straps build/gds/sense_bank.gds --lane`` 4, 2, 1
   and 0.5.

Strapped netlist lost precision
-------------------------------

:Symptom: The written network gave a tap voltage 1e-8 V off the script's own
   solution.
:Cause: Resistor values were written with 6 significant digits.
:Fix: They are written with 9.
:Run: ``tests/test_straps.py``.

Device probes lost in the extracted bank
----------------------------------------

:Symptom: ``r1``, ``comp`` and the noise bench stopped on probes such as
   ``@m.xcore.xbank.xm0``.
:Cause: Magic numbers the extracted devices in no positional order, and the
   bank's devices are now one per finger and unit.
:Fix: The strap script names every finger and unit as the schematic does
   (``XM<i>_<k>``, ``XR<i>_<j>``), the benches probe the first finger of a
   branch, and the noise bench takes the tap switches' reference line from
   branch_switch.
:Run: ``r1`` and ``comp``, tt.

DNL run three times too slow on the drawn bank
----------------------------------------------

:Symptom: A ``dnl`` run on the extracted bank took more than 6 CPU-minutes
   and had not finished.
:Cause: Every code reloaded the netlist (``reset``), and a third of the codes
   fell to gmin stepping after the default 100 iterations. A DC sweep of the
   code, tried again with 400 iterations a point, still fell to gmin stepping
   73 times at ff_hot (456 s).
:Fix: Each code is an operating point with 400 iterations allowed and no
   reset. A run takes 237 s at tt and 274 s at ff_hot, with the same currents
   to 1e-12 A.
:Run: ``dnl`` at tt and ff_hot, one sample each, outside the sign-off.

Extracted DNL row judged on the schematic
-----------------------------------------

:Symptom: ``signoff run signoff/sense_bank.toml`` failed ``dnl_extracted``
   with "bias, gm_ota, ... has no layout yet; met on the schematic", although
   the drawn bank was extracted.
:Cause: The analog configuration listed every block as a cell, and a listed
   cell without a layout makes the row a schematic one.
:Fix: The configuration lists the drawn bank alone, and the ``dnl`` bench
   includes the other blocks' schematics, which the whole circuit's
   configuration replaces with its own cells. The row is then met on the
   layout, worst 0.200 LSB.
:Run: ``signoff run signoff/sense_bank.toml``, tt, 8 samples.

DNL operating points twice as slow as a sweep
---------------------------------------------

:Symptom: In the sign-off run of CI, each ``dnl`` sample took 374 to 859 s
   on the extracted bank, the largest share of the CI time.
:Cause: Every code's operating point started again from the bench's
   nodeset. The first sweep of the code had used steps of a quarter code and
   the default 50 iterations a point, and fell to gmin stepping at ff_hot.
:Fix: A DC sweep in whole codes with 400 iterations a point (``itl2``), so
   each code starts from the one before. No point fell to gmin stepping.
:Run: ``dnl`` without mismatch, outside the sign-off, under the load of
   other runs: 136 s against 261 s at tt and 90 s against 307 s at ff_hot,
   with the same currents at codes 126 to 129 and 255 to the seven printed
   digits.

Output current wound up after a pin dropout
-------------------------------------------

:Symptom: With the pin pulled from 1.5 V to 0.2 V for 5 us at code 128 and
   returned in 1 us, iout peaked 131 LSB above the code's current.
:Cause: Nothing bounded vgate while the branches were out of saturation, so
   the loop drove it to 1.58 V, and the current overshot until the loop
   pulled it back.
:Fix: ``pin_monitor`` clamps vgate and discharges Cc while the pin is below
   0.4 V, as at code 0, so the current comes back from zero.
:Run: ``dropout``, tt, code 128, pin 0.2 V, extracted bank, once with the
   monitor's output tied low in a copy of the run (131 LSB) and once as
   built (below 0.001 LSB).

Model blind to the currents of the tap switches
-----------------------------------------------

:Symptom: A first model with the strap network, which took every tap to sit
   at vsense, gave the 191 to 192 step as +0.001 LSB against -0.103 LSB on
   transistors.
:Cause: Each branch's drop from its NMOS source to its tap differs (up to
   14.5 Ohm for branch 4, mostly the contacts on the source diffusion and
   li1). The tap switches, about 700 Ohm a unit, then carry currents of
   their own between the taps, and those currents flow in the bank.
:Fix: The model solves for the switch currents together with the bank's
   network.
:Run: A prototype of the model at tt with the switches left out, then the
   ``model`` bench at tt (worst step 0.106 LSB, against 0.103 LSB on
   transistors at 191 to 192).

Disable fault lost its figures
------------------------------

:Symptom: In a CI run the planted fault ``disable_shifter_swapped`` was not
   caught. The sign-off found no value of ``disable_return``, because the
   ``disable`` post step stopped with "the signal is still at 0.01278" on the
   faulty waveform.
:Cause: The turn-off and settling measurements raised an error when the
   current never fell or never settled, so a circuit that failed gave no
   figure instead of a failing one.
:Fix: Both measurements return their whole window in that case, a lower
   bound that fails the row, and each disable pulse is followed by 10.5 us, more
   than the 10 us allowed. The fault names ``disable_off``, which reads 4 us
   with the patch.
:Run: ``.ci/run`` in a clean clone, the faults check of
   ``signoff/aubris.toml``; the post step rerun on a copy of the faulty
   ``disable`` run at tt.

Pin edges reach the gate line through the bank
----------------------------------------------

:Symptom: With the pin ramped at 1 V/us at code 255, iout stayed about
   17 LSB off its static value for the whole ramp, and a dip from 1.5 V to
   0.79 V returned with a 46 LSB peak.
:Cause: The pin was the bank's drain, so its edges pushed C dV/dt through
   the gate-drain capacitance of the 255 fingers (about 1.2 pF) into vgate.
   The transconductor (about 155 uS) sinks that current only with millivolts
   of input error, and at full scale a 1 mV error on vgate is about 2.5 LSB.
:Fix: A cascode between the pin and the bank, so the bank's drains move only
   as much as the cascode's gate and its finite gain let them. What is left
   is in the next two notes.
:Run: The review's core-bench runs on the extracted bank at tt and ss_cold.

Cascode gate on a replica alone
-------------------------------

:Symptom: With the cascode's gate on a diode-connected replica over a 50 kOhm
   resistor and 10 pF of decoupling, the dip to 0.7 V at code 255 still
   overshot 13.9 LSB and fell 17 LSB below, and a 1 V/us ramp kept iout up
   to 6 LSB off.
:Cause: The replica's output impedance is its resistor, about 58 kOhm. The
   cascode's gate-drain capacitance (about 1 pF) moved vcasc by 60 mV on each
   edge, the bank's drains followed vcasc, and a 1 mV move of the drains is
   about 0.2 LSB at full scale through the bank's gate-drain capacitance.
:Fix: A PMOS source follower (50 uA) drives vcasc, with a low-pass on its
   gate. In a first cut of it (no low-pass yet) the dip to 0.7 V read
   5.3 LSB over and 7.0 LSB under at tt, and 2.9 and 4.1 LSB at ss_cold.
   This misses the 1 LSB of the ``pin_dip`` and ``pin_ramp`` rows, which
   stay in the pending list with the figures of the ``pin`` bench.
:Run: Core-bench transients with the pin waveform of the ``pin`` bench,
   schematic bank, code 255, tt and ss_cold, written as one-off decks outside
   the repository while the cascode was sized, with the pin at 0.700 V at
   the bottom of the dip.

A passive cascode runs out of gain at 0.7 V
-------------------------------------------

:Symptom: With vcasc held by 2 nF (an upper bound on any passive bias), the
   dip to 0.7 V still overshot 4.9 LSB with the drawn cascode (w 3072 um,
   l 0.5), and 1.5 to 1.8 LSB with a cascode of twice the width at l 1 or
   four times at l 2.
:Cause: At 0.7 V the taps (0.15 V), the bank and the cascode share 0.55 V.
   The cascode then runs with 0.2 to 0.25 V across it, where its intrinsic
   gain is 10 to 30, and the bank's drains move 8 to 40 mV during the dip.
   Raising the drains' target to relieve the bank took the same headroom
   from the cascode and made the dip worse (3.8 LSB under at 0.52 V against
   2.7 LSB at 0.46 V).
:Fix: None yet. A regulated (gain-boosted) cascode, whose amplifier holds the
   bank's drains against the pin, is the next step. Its amplifier must reach
   a loop bandwidth of some tens of MHz into the cascode's gate, and stay
   stable at code 1, where the drain node's own pole is near 30 MHz.
:Run: The same one-off core-bench decks, schematic bank, tt, code 255, vcasc
   on 2 nF. In these runs the source went to 0.7 V, so the pin reached
   0.687 V behind the stand-in's 1 Ohm.

Cascode bias noise off the model
--------------------------------

:Symptom: The noise bench at tt gave 4.21 uA rms at code 255, of which 3.33 uA
   came from the cascode bias, more than the transconductor's 2.22 uA. The
   model, which holds the transconductor and the units only, would then miss
   the ``model_noise_spectrum`` row.
:Cause: The thermal noise of the replica chain's current sources moved the
   follower's gate, and through vcasc and the bank's gate-drain capacitance it
   reached the output, rising with frequency.
:Fix: A 100 kOhm and 10 pF low-pass on the follower's gate (corner near
   160 kHz). The cascode bias then gives 0.22 uA and the total is 2.33 uA.
:Run: ``signoff sim`` of ``noise`` at tt with the schematic bank, before and
   after.

Regulated cascode does not converge in DC
-----------------------------------------

:Symptom: With a gain-boosted cascode (a PMOS pair on the bank's drains
   against a 0.48 V reference, driving the cascode's gate through a PMOS
   follower), the ``pin`` bench at tt on the schematic bank read 0.54 LSB for
   the ramps and 2.05 LSB for the dip to 0.7 V at code 255 (0.85 LSB at code
   128), the best of every attempt. On the extracted bank, ``comp`` at ff_hot
   and the ``dnl`` runs of the drawn bank's configuration did not finish in
   30 minutes: every DC point fell back to gmin and source stepping.
:Cause: Most likely KLU, not the amplifier: the next note shows the same
   failure with the follower bias, gone once the DC benches left KLU. The
   regulated cascode was not run again without KLU.
:Fix: None in this version. The cascode keeps the follower bias, and the
   regulated cascode is the next step for the pin rows.
:Run: ``signoff sim`` of ``pin``, ``noise``, ``loop`` and ``top`` at tt with
   the schematic bank; ``signoff sim`` of ``comp`` at ff_hot and
   ``signoff run signoff/sense_bank.toml`` with the extracted bank.

KLU stalls the DC sweeps
------------------------

:Symptom: In a CI run with the cascode, every ``dnl`` run at tt fell back to
   gmin stepping at most codes and did not finish in 30 minutes.
:Cause: The DC sweep of the code starts at code 0, where the cascode carries
   no current and the bank's drains float. With KLU as the solver, Newton's
   steps from one code to the next failed there and afterwards; with the
   default solver they did not.
:Fix: KLU stays in the transient benches only. ``dnl``, ``comp``, ``r1``,
   ``drift`` and ``latch_cal`` use the default solver. This was not enough:
   a later CI run on a busy machine stepped gmin in eight ``dnl`` runs with
   the default solver too, and one did not finish in 30 minutes. The drains
   were still floating at code 0, which the next notes mend.
:Run: ``signoff sim`` of ``dnl`` at tt, extracted bank, no mismatch: without
   KLU 105 s of CPU and 0.102 LSB; with KLU and a nodeset on the drains still
   in gmin stepping after 3 minutes; without KLU and with the nodeset the
   same 0.102 LSB.

The earlier regulated cascode steps gmin without KLU too
--------------------------------------------------------

:Symptom: The gain-boosted cascode of the note above (a PMOS pair on the
   drains against 10 uA into 47 kOhm, 30 uA of tail, a PMOS follower of
   80 uA onto vcasc), run again on the extracted bank with every DC bench
   off KLU, still fell back to gmin stepping. ``comp`` at ff_hot took 997 s
   of CPU with 83 dynamic and 48 true gmin-stepping starts and 11 source
   steppings, and ``dnl`` at tt took 1306 s with 51 and 36 starts, against
   about 105 s without the stepping. Its pin figures at code 255 were
   1.68, 1.37 and 2.38 LSB for the dip to 0.7 V and 0.43, 0.31 and 0.64 LSB
   for the ramps (tt, ss_cold, ff_hot).
:Cause: Not KLU. The amplifier had no state of its own while the bank
   carried no current, so at code 0 its loop had no gain and the drains
   floated on leakage. Its range was short as well: its follower's gate sat
   0.35 V above ground at code 255 and needed about 0.1 V at code 1, where the
   mirror load leaves saturation, so at code 1 the drains sat at 0.53 to
   0.55 V instead of 0.48 V, unregulated. It also drew 40 uA more than the
   follower bias.
:Fix: The gate amplifier in ``spice/cascode_amp.spice``: an idle state that
   turns the cascode off and holds the drains at the reference whenever
   ``run`` or ``power_good`` is low, a reference taken from vref_por, and
   80 uA in all.
:Run: ``signoff sim`` of ``comp`` at ff_hot, ``dnl`` at tt without samples and
   ``pin`` at tt, ss_cold and ff_hot, extracted bank, on a copy of this
   version with that amplifier in place of the new one.

A Miller output stage is too soft for the pin's edges
-----------------------------------------------------

:Symptom: A two-stage Miller amplifier (the PMOS pair, then a 60 uA NMOS
   common source onto vcasc, 0.4 to 1 pF of Miller capacitance) held the
   drains with 80 dB of loop gain and a crossing of 8 to 18 MHz at 44 to
   84 deg, but the dip to 0.7 V overshot 2.69 LSB at code 255 and tt, and
   2.73 LSB with the crossing doubled.
:Cause: The pin's edges push C dV/dt through the cascode's 1.4 pF of
   gate-drain capacitance into vcasc (5.6 uA at the dip's 4 V/us). Above the
   crossing a Miller output looks like its output device's 1/gm raised by
   the ratio of its gate capacitance to the Miller capacitance, about
   1.4 kOhm here, so vcasc and the drains jumped 8 to 10 mV at each rising
   edge. The bank's fingers pass 13 to 17 mS of drain motion into iout at
   10 to 50 MHz, through their gate-drain capacitance into the gate lines, so
   the jump is a 2.7 LSB spike.
:Fix: A source follower onto vcasc, which gives the full 1/gm of its
   current.
:Run: ``signoff sim`` of ``pin`` (code 255) and ``casc_loop`` at tt,
   extracted bank.

A wide follower drags its own gate
----------------------------------

:Symptom: A PMOS follower of w 300 at 70 uA, in weak inversion for the most
   gm, overshot 2.3 to 2.5 LSB on the dip at tt, worse than the narrow
   follower of w 64 at 80 uA (1.68 LSB), and a faster or slower loop (8 to
   25 MHz) changed nothing.
:Cause: The wide follower's gate-source capacitance (0.3 pF) is comparable
   with the dominant-pole capacitor on its gate, so at the edge's frequencies
   its gate follows vcasc and the follower loses most of its gm. A large
   mirror load (w 40, l 2) added a pole near 45 MHz that made vcasc's
   impedance peak at 30 MHz (1.6 kOhm, from an AC current into vcasc).
:Fix: A narrow follower (w 64, l 0.5) and a small mirror (w 4, l 2), with
   the follower's body on its source. The gate then needs about 0.1 V at
   code 1, where the loop gain falls to about 2, which costs nothing at
   50 uA because the LSB branch's own output conductance passes only
   0.01 LSB of the drains' motion.
:Run: ``signoff sim`` of ``pin`` (code 255) and ``casc_loop`` at tt, and an
   AC deck that drives 1 A into vcasc and reads its voltage, extracted bank.

The pin's dips stay above 1 LSB
-------------------------------

:Symptom: With the gate amplifier as built, the ramps stay within 0.52, 0.36
   and 0.79 LSB at code 255 (tt, ss_cold, ff_hot), but the dip to 0.7 V
   returns with 1.90, 1.45 and 2.97 LSB over the code's current, always as a
   spike of about 10 ns at the start of the rising edge.
:Cause: The spike is the follower's 1/gm times the 5.6 uA that the edge
   pushes into vcasc, times the bank's 13 to 17 mS from drain motion to iout.
   Above the loop's crossing (15 to 35 MHz at code 255) nothing else holds
   vcasc, and code 1's margin keeps the crossing from rising further. vcasc's
   impedance is about 1 kOhm at 30 MHz; 1 LSB needs about 300 Ohm. Runs of the
   earlier regulated cascode with its follower current doubled and quadrupled
   gave 1.28 and 0.98 LSB at tt. The quadrupled follower alone draws 320 uA,
   above the specification's 300 uA of quiescent current, and ff_hot reads
   about 40 % above tt. Three cheaper cures were tried on the same dip: a
   1.4 pF capacitor from the pin into a 20 uA mirror that sinks a copy of the
   edge's current from vcasc (1.54 LSB against 1.68, because the mirror's
   own pole is about 5 ns), a 16 pF compensation capacitor on vgate (11 %
   less, because the gate switches isolate the fingers above 30 MHz), and 10
   or 20 pF of decoupling on vcasc (no change, because the loop then peaks
   lower down at the same impedance).
:Fix: None within the quiescent current. ``pin_dip`` stays in the pending
   list with the figure of the CI run.
:Run: ``signoff sim`` of ``pin`` at code 255, extracted bank, on copies of
   this version with each change.


The gate amplifier gives the pin a negative conductance
-------------------------------------------------------

:Symptom: The ``zout`` bench's capacitance reading at 1 GHz failed: at codes
   128 and 255 the pin's admittance had a real part larger than its
   imaginary part. Read across the sweep, its real part goes negative near
   the gate loop's crossing, down to -2.4 mS at 35 MHz at code 255 and
   -1.7 mS at 45 MHz at code 128, where the follower bias had none.
:Cause: Below its crossing, a feedback buffer's output impedance rises with
   frequency like an inductance (about 6 uH here). The pin's edges reach
   vcasc through the cascode's 1.4 pF, the drains follow vcasc, and the bank
   turns the drains' motion into iout, so the pin's admittance holds
   C x L x w^2 with a minus sign. With a laser on the pin (tens of Ohms) the
   node is far from oscillating, but an undamped inductor between the pin
   and the laser that resonates with the pin's 1.8 pF in that range could
   ring.
:Fix: Not in the circuit. A single-stage gate amplifier, whose dominant
   pole sits on vcasc itself (PMOS pair, mirrors of ten onto vcasc, 5 pF of
   decoupling), has no inductive range and cut the worst conductance to
   -0.1 mS near 2 MHz, but its ramps read 1.17 LSB at ff_hot against the
   row's 1 LSB, its dip 3.95 LSB, and its noise took the model's noise row
   to -10 %. Decoupling vcasc under the follower (3 to 7 pF) only moved the
   dip in conductance lower and cost phase margin. The datasheet tells you
   to damp any inductor in the bias path, and ``zout`` prints the least
   conductance and its frequency at each code.
:Run: ``signoff sim`` of ``zout``, ``pin`` (code 255), ``casc_loop`` and
   ``noise`` at tt, ss_cold and ff_hot, extracted bank, on copies of this
   version with each amplifier.

Operating points fall to stepping with the gate amplifier
---------------------------------------------------------

:Symptom: With the cascode's gate amplifier, every operating point of the
   core in run fell through dynamic and true gmin stepping and source stepping
   to the transient operating point. ``dnl`` solved 10 codes in 17 CPU-minutes
   at tt and was stopped, ``comp`` likewise. ``r1``, ``drift``, ``latch_cal``,
   ``loop``, ``casc_loop``, ``zout``, ``sag``, ``pin`` and ``dropout`` stepped
   at tt as well, and the model's bank deck ran past its 5 minutes. The
   figures of such points are wrong without an error: ``drift`` read 150 mV of
   residual offset against 0.158 mV, ``comp`` read 0.0083 % from one point at
   1.75 V against 8e-8 %, and the code-0 leakage after a sweep that had
   stepped read 1.90 nA against 0.93 nA. The servo loops of ``ota`` and
   ``trim`` stepped gmin at every operating point.
:Cause: Newton's steps start every node without a nodeset from zero. The
   drains, vcasc and power_good then start far from the solution of two nested
   loops and of the power-on reset's hysteresis, and within 100 iterations
   Newton's steps do not settle. With KLU as the solver, an operating point in
   run or before AVDD is up did not converge even from the right start.
:Fix: ``core_bench.inc`` sets nodesets on the drains (0.48 V), vcasc (1.4 V)
   and power_good (AVDD) and allows 1000 iterations (``itl1``). ``comp``
   allows 400 iterations a point and starts vcasc at 1.55 V. ``pin``,
   ``dropout``, ``sag``, ``kelvin`` and ``late_ref`` leave KLU. ``ota``,
   ``trim`` and the model's transconductor deck start the servo at its set
   point, and ``trim`` converges to 1e-8, since its nanovolt figures otherwise
   follow the starting point. ``make convergence`` counts the notes.
:Run: ``signoff sim`` of every bench at tt, and of ``dnl``, ``comp``, ``r1``,
   ``noise``, ``loop``, ``casc_loop``, ``zout``, ``latch_cal``, ``drift`` and
   ``model`` at ss_cold and ff_hot, no mismatch. No stepping remains except in
   ``comp`` (the first point and one or two others, at every corner),
   ``casc_loop`` at ss_cold (code 255) and the model's calibration deck at
   ss_cold and ff_hot. ``dnl`` takes 113 s of CPU at tt (0.102 LSB). The
   mismatch samples are not solved: of ``dnl --samples 8`` at tt, sample 4
   converged by Newton's steps alone (0.155 LSB), while samples 1 to 3 fell to
   stepping from code 0 on and were stopped after 16 CPU-minutes.

The DNL sweep steps gmin at every code at ss_cold
-------------------------------------------------

:Symptom: In a clean-clone CI run of this version, every ``dnl`` run at
   ss_cold stepped gmin at nearly every code: 63 to 173 notes a sample after
   11 to 30 CPU-minutes, about 40 codes in 30 minutes, so the sweep would have
   passed its hour. The run was stopped. The nominal deck at ss_cold did the
   same (codes 1 to 5 in 3 CPU-minutes), and so did an operating point at
   code 100 from the bench's nodesets (about 9000 iterations), while 0 C and
   27 C converged in 50 to 60 iterations.
:Cause: The nodeset of the gate amplifier's output (0.39 V, taken at tt) sat
   1.01 V below vcasc's (1.4 V). The follower's threshold is 1.13 V at
   ss_cold, so Newton's steps started with the follower off and vcasc held
   only by its current sources, and from there they did not settle. Copies of
   the deck showed it: with the follower replaced by an ideal level shifter,
   with the amplifier's output fixed, or with a nodeset of 0.27 V there, the
   point converged in 40 to 60 iterations; a larger follower, a longer one, a
   1.8 V device, a 200 kOhm to 5 MOhm load on the amplifier's output and
   looser tolerances all still stepped.
:Fix: The amplifier's output starts at 0.2 V in ``core_bench.inc``, ``sag``
   and the model's bank deck, and at 0.1 V in ``casc_loop`` (vcasc 1.3 V),
   so that the follower conducts from the first step at every corner. In
   ``casc_loop`` the amplifier's tail (1.6 V), mirror (1.0 V) and reference
   (0.5 V) also start where they settle (ss_cold at 0.7 V: 3 gmin notes
   against 15). The same three nodesets in ``core_bench.inc`` helped an
   operating point of tt, sample 2, at code 255 (44 iterations against
   7701), but in a CI run the DNL sweep of ss_cold, sample 3, then stepped
   111 times and ran into its hour, against 1 note without them; they were
   taken out of the core's bench again.
:Run: Operating points at codes 1 and 255 at tt, ss_cold and ff_hot, no
   mismatch, on copies of the CI deck: 44 to 100 iterations, no stepping.
   ``signoff sim`` of ``dnl`` at ss_cold, 8 samples, with the first fix:
   145 s of wall time on 8 cores, one sample with 2 notes (one dynamic gmin
   step), worst DNL 0.249 LSB; at ff_hot no notes. At tt, samples 2, 3, 6
   and 8 still stepped at some codes (12 to 43 notes, 9 to 18 CPU-minutes a
   sample). Their cause is the DC sweep's start at each point, a linear
   extrapolation of the two points before it: the step from code 227 to 226
   of sample 2 fell to gmin stepping, while an operating point at code 226
   from the solution at 227 converged in 15 iterations. Sweeping from code
   255 down, half-code steps and a gmin of 1e-10 S moved the notes between
   samples and codes without removing them, and were left out.

The cascode's sidewall junction stops a power-up at -40 C
---------------------------------------------------------

:Symptom: In a CI run, ``casc_start`` at ss_cold with the pin at 5.0 V
   stopped at 1.334 us with a timestep too small (trouble node ``vdvdd``'s
   branch), AVDD at 0.275 V on its ramp. It stopped at the same time without
   KLU and with a 5 ns step limit.
:Cause: The cascode's p-well junction on the drains. With the pin at 5.0 V
   and AVDD low, the drains sit about 0.32 V above AVDD, near the forward knee
   of the junction's sidewall capacitance at -40 C. Copies of the deck ran
   through with the junction's perimeter left out and stopped again (at
   1.429 us) with its area left out.
:Fix: The perimeter's 88 fF are given as 226.5 um2 more area (3678.6 um2 in
   all) and no perimeter, on the cascode's junction only.
:Run: The CI run's ``casc_start`` deck at ss_cold and 5.0 V, copied and run
   with ngspice, with each junction.

The pin monitor pulses a laser whose supply runs short
------------------------------------------------------

:Symptom: ``sag`` at tt, code 255, the diode laser's supply sagging from
   3.3 V to 2.2 V over 10 us and held 20 us (a copy of the bench's deck): the
   monitor tripped 40 times at about 1.9 MHz, iout a sawtooth from 1.01 to
   12.76 mA (7.26 mA on average), the pin between 0.577 and 1.364 V. The
   regulated cascode changed none of this.
:Cause: The monitor held the clamp only while the pin was below 0.6 V. With
   the current off, the laser's drop vanished and the pin rose back into
   compliance, so the clamp let go, the current returned, and the laser's drop
   pulled the pin under the threshold again. The laser's drop at full scale
   (about 1.7 V) is far larger than any hysteresis the monitor could have.
:Fix: The monitor latches its first trip while the logic raises ``arm``. The
   logic holds the output off for 8 us after each trip, restarts it only
   once the pin has stayed in compliance for 2 us with the latch armed, and
   latches ``fault`` at the fourth trip, so at most three restarts reach the
   laser. Turning the output off gives the timing.
:Run: The copy of ``sag`` above, ``signoff sim`` at tt on the extracted bank,
   before the fix. After it, the ``headroom`` and ``open`` benches of the
   whole circuit at every corner.

Device bypass moves the transients' figures
-------------------------------------------

:Symptom: With ``.option bypass=1`` beside KLU, ``late_ref`` at tt (late 0)
   took 105 s of CPU against 127 s, but read 0.0928 % for the code-128 error
   against 0.1059 % and 6.36 uA before power_good against 1.04 uA. ``dnl`` at
   tt without mismatch took 45 s against 71 s with the same figures to five
   digits, but sample 1 fell to gmin stepping (9 notes in two minutes) and
   was stopped.
:Cause: A bypassed device keeps its last currents and charges while its
   voltages move less than the tolerances, which the transient's integration
   and the sweep's Newton steps do not tolerate here.
:Fix: None. Bypass stays off.
:Run: Copies of the ``signoff sim`` decks of ``late_ref`` and ``dnl`` at tt,
   run with ngspice and ``rusage all``.

A longer step limit moves the whole-circuit figures
---------------------------------------------------

:Symptom: ``late_ref`` at tt (late 0, KLU) with a 20 ns step limit in place
   of 10 ns took 72 s of CPU against 127 s, but the release after the late
   reference moved from 0.84661 to 0.84666 us, the current before power_good
   from 1.0422 to 1.04835 uA and the ready time from 19.644 to 19.647 us.
   With 50 ns the current before power_good read 1.0418 uA. ``cal`` at tt
   took 45 s against 68 s with 20 ns and read a residual offset of
   0.159869 mV against 0.15987 mV, and its pretrim estimate (a difference of
   two near-equal terms) moved from -0.00012955 to -0.00013118 mV. With
   40 ns the residual read 0.159868 mV.
:Cause: The peaks and crossings are read from the waveform's own points, and
   most of the 10 ns steps are where the circuit is quiet between clock
   edges, so a longer limit moves the points that the figures are read from.
:Fix: None for the whole-circuit benches, which keep 10 ns. The trials of
   ``drift`` read only the latch's decision at their end, so they step up to
   10 ns (their default limit was the 2 ns print step), with the same
   figures.
:Run: Copies of the ``signoff sim`` decks of ``late_ref`` and ``cal`` at tt,
   no mismatch.

KLU makes the drift bench's operating points step
-------------------------------------------------

:Symptom: With KLU, ``drift`` at tt without mismatch stepped gmin twice
   (dynamic, then true gmin stepping) at the operating points after the
   search and took 75 s of CPU against 59 s without it.
:Cause: Not found. The default solver converges there by Newton's steps.
:Fix: None. ``drift`` stays on the default solver. Its tt sample 1 still
   steps at the closing operating point at -40 C with either solver (8 notes)
   although the core bench's nodesets lie within 60 mV of the solution
   (vgate 1.222 V, drains 0.504 V, vcasc 1.454 V, amplifier output 0.291 V).
:Run: Copies of the ``signoff sim`` decks of ``drift`` at tt, nominal and
   sample 1.

The strap network has no series chains left to merge
----------------------------------------------------

:Symptom: Merging resistors in series was meant to shrink the extracted bank,
   but ``build/pex/sense_bank.spice`` has no node that joins exactly two strap
   resistors and nothing else.
:Cause: ``aubris/straps.py`` already folds every inner node of three or
   fewer resistors (the star-mesh transform). Of the subcircuit's 991 nodes,
   976 are on the 1777 strap resistors, and the 437 inner ones each join four
   to fifteen. The 420 unit heads at the end of a single strap resistor carry
   the unit's own poly capacitance, so they stay.
:Fix: None. The bank's share of the matrix is small in any case: KLU's
   factor and solve take about a fifth of a whole-circuit transient, and the
   device evaluations most of the rest.
:Run: A count of the nodes of ``build/pex/sense_bank.spice``, and
   ``rusage all`` on a copy of the ``late_ref`` deck at tt (7487 equations).

The clock's corners and the bank's fingers set the transients' time
-------------------------------------------------------------------

:Symptom: The whole-circuit transients took most of the sign-off's CPU
   time: at tt, ``top`` took 164 s, ``order`` 207 s, ``disable`` 231 s and
   ``cal`` 76 s on a loaded machine, with about 140 time points a
   microsecond against the 100 that the 10 ns step limit asks for.
:Cause: Two things. The clock was a pulse source, and ngspice restarts its
   step at each of a pulse's corners and grows it again, so every 5 ns edge
   cost a run of short steps, about 40 points a clock period in all. And the
   extracted bank held its 447 transistor fingers as separate devices, which
   were nearly half of the circuit's device evaluations.
:Fix: The clock is a smooth source with the same 2 MHz, 4 ns edges (10 to
   90 %) and first rising edge, which sets no breakpoints.
   ``aubris/straps.py`` writes each set of fingers on the same four nets with
   the same geometry as one device of m fingers (16 devices for the bank),
   with the kit's ``mult`` set to the same count so that its mismatch is
   scaled as for that many fingers. The long whole-circuit benches step up to
   20 ns between events.
:Run: Copies of the ``signoff sim`` decks at tt, no mismatch, run with
   ngspice on the same machine: ``top`` 164 s, 120 s with the merged bank and
   83 s with the smooth clock as well (the same 10 ns limit), its figures the
   same to four digits except the power-up time (18.2444 against 18.2473 us)
   and the overshoot of the 128 to 0 step (2.556 against 2.607 LSB); with the
   merged bank alone every figure agreed to six digits. ``order`` 207 against
   79 s, ``disable`` 231 against 101 s, ``cal`` 76 against 40 s and
   ``late_ref`` 106 against 48 s with all three changes.

The calibration bench stays above half its time with gear
---------------------------------------------------------

:Symptom: With the merged bank, the smooth clock and a 20 ns step limit,
   ``cal`` at tt still took 27.7 s of CPU against 48.8 s on the tree before,
   0.57 of it; with a 35 ns limit 27.0 s and with 50 ns 26.0 s.
:Cause: The calibration's own events. Every second clock a level shifter or
   the StrongARM latch flips, and each flip costs about 90 steps of some
   20 ps (1481 of the run's 2685 steps are shorter than 0.1 ns, at 50 ns), so
   the step limit matters little. The first 3 us (supplies and reset) take
   another fifth of the points.
:Fix: Trapezoidal integration in ``cal`` alone, which takes about a fifth
   fewer points than gear there: 22.8 s, and the same residual (0.159866
   against 0.159867 mV at tt, and equal to five digits at ss_cold and ff_hot
   without mismatch).
:Run: Copies of the ``signoff sim`` deck of ``cal`` at tt, no mismatch, on the
   same machine; then ``signoff sim`` of ``cal`` at every corner, without
   mismatch and with three samples.

The d_cosim shim reports a time reversal at a clock edge
--------------------------------------------------------

:Symptom: In a CI run, ``headroom`` at ff_hot printed "Error: time reversal
   (0.000156642883->0.0001566421347) in Icarus Shim VPI!" twice, at the clock
   edge after the reset of the fault, and the sign-off voided the run. Its
   figures, read from the run's own file, were those of every other corner's
   run in kind. A 10 ns step limit moved the error to 156.64151 us.
:Cause: ngspice rejected a step just after the clock's edge and backed up
   by 0.75 ns, after the Icarus image had already advanced. The shim accepts a
   backup of up to one of its ticks, which is the logic's time precision, 1 ps
   then. With the smooth clock no breakpoint pins a step to the edge.
:Fix: The logic's precision is 1 ns (``timescale 1ns/1ns``), which nothing in
   a logic without delays needs finer.
:Run: Copies of the CI run's deck, once with the 10 ns limit and once with
   the logic compiled at 1 ns precision: no error, and every figure equal to
   six digits to those read from the voided run.

The cascode's gate loop loses its margin at code 1 at the crossings
-------------------------------------------------------------------

:Symptom: ``casc_loop`` at the crossings of the corners, first run after the
   gate amplifier was added, gave 28.8 deg at code 1 with the pin at 0.7 V at
   fs_hot and 38.3 deg at ss_cold_rc_low, against the row's 45 deg. At
   ss_cold_rc_low codes 128 and 255 held only 45.6 and 45.9 deg, and at
   fs_hot code 1 with the pin at 5.0 V 47.8 deg. At tt, ss_cold and ff_hot
   the worst was 48.0 deg.
:Cause: At code 1 the cascode carries 50 uA, so the drains follow vcasc
   slowly (25 deg of lag near 20 MHz at fs_hot), on top of the follower's
   own lag into the cascode's gate. The 0.3 pF dominant pole put the crossing
   near 20 MHz, where that lag left too little phase. At tt the margin held
   because the amplifier's output sits near 0.1 V at code 1, where the
   mirror load leaves saturation and the loop gain falls to 2.5. At fs_hot
   the output sits at 0.29 V and the gain stays at 18, and at
   ss_cold_rc_low the low capacitance raises the crossing to 30 MHz. The
   loop had run only at tt, ss_cold and ff_hot. The bench itself failed at
   fs_hot, where the amplifier's output, started at 0.1 V, sent code 128 to a
   transient operating point, which the bench's script refuses.
:Fix: 11.8 kOhm in series with a 0.59 pF dominant-pole capacitor, a zero at
   23 MHz. A larger capacitor alone (0.82 pF) reached 58.0 deg but took the
   1 V/us ramp to 1.03 LSB at ff_hot, over the ``pin_ramp`` row. 8.9 kOhm
   with 0.59 pF gave 69.9 deg and 9.9 kOhm with 0.46 pF 62.0 deg. As built,
   the worst margin at any corner or crossing is 74.6 deg (fs_hot, code 1,
   0.7 V), with at least 18 dB of gain margin, and the dips at code 255 fell
   from 2.17, 1.63 and 3.17 to 1.90, 1.45 and 2.97 LSB (tt, ss_cold,
   ff_hot). The bench starts the amplifier's output at vss, from which every
   corner and crossing converges without a transient operating point. The
   row ``cascode_stability_crossings`` in ``signoff/aubris_crossings.toml``
   holds the crossings to 45 deg in CI.
:Run: ``signoff sim`` of ``casc_loop`` at every corner and crossing, pin at
   0.7 and 5.0 V, and of ``pin`` at tt, ss_cold and ff_hot, extracted bank,
   on copies of this version with each compensation.
