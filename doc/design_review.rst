Design review
=============

The plan was reviewed before design by reviewers who worked concrete failing
cases through it by calculation from the plan and the kit's model files, with
no simulation (the Aubris plan review, findings R1 to R10). A second
review of the plan added four more cases (S1 to S4), and all four held for the
plan. The second review graded no severity, so its rows are graded here on the
scale of the first.

A review of the first circuit then read every block's netlist, ran the top
bench at tt and read its waveform, and added P1 to P6. One reviewer confirmed
P5 and P6 with one simulation each.

A review of the drawn bank and the output controls ran a clean clone's CI,
then hunted faults at limits, errors and mode changes, each confirmed with one
simulation on the extracted bank, and added Q1 to Q4.

A review of the output stage read the cascode, its bias and the new
benches, ran a clean clone's CI on a loaded machine (which ended SIGNOFF FAIL
on a ``dnl`` run that timed out), saved the bank's drains and vgate in a copy
of the ``pin`` bench at four corners, and added T1 to T5, each confirmed on
the extracted bank.

The table keeps each finding with its severity, the fix, the test or run that
covers it, and the result so far. Every result names its bench and corner.
Results marked "extracted bank" come from the full sign-off run of CI, in which
every bench of the whole circuit simulates the drawn sense bank as extracted
with its strap network and every other block as its schematic. Results marked
"schematic" come from earlier runs on the schematic bank. Before you change a
block, find the rows that cover it and rerun their benches.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 26 18 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - R1
     - serious
     - With equal tap gates, vsense is the plain mean of the enabled taps, so
       a threshold error in the LSB unit enters the 128 to 129 step almost
       unscaled. Under mismatch the ``dnl`` row would rarely pass.
     - The tap gate of branch i is 2^i unit transmission gates. vsense is then
       the current-weighted mean of the taps, and IOUT = code x Vref / R_LSB
       whatever each branch's Vgs.
     - ``r1``, a known-answer run with the LSB NMOS threshold shifted by 3 mV
       (limit 0.1 LSB on the 128 to 129 step). ``dnl`` with 8 samples at
       every corner.
     - Extracted bank: ``r1`` moves the step by 0.0033 LSB at tt, 0.0043 at
       ss_cold and 0.0027 at ff_hot. ``dnl`` with 8 samples: worst 0.268 LSB
       at tt, 0.269 at ss_cold and 0.274 at ff_hot. Schematic bank, nominal:
       largest DNL 5.6e-5 LSB at tt; extracted bank, nominal: 0.103 LSB,
       from the strap network.
   * - R2
     - serious
     - At code 255 with iout at 5.0 V, impact ionisation drives a drain-to-body
       current in the sense NMOS that bypasses the sense resistor, so iout
       rises several percent above its 2.5 V value.
     - Each branch NMOS sits in its own isolated p-well over deep n-well on
       AVDD with its body tied to its own source. The bulk current returns
       through the sense resistor and is regulated.
     - ``comp`` at every corner, reading the pin current and the MSB's bulk
       current at 5.0 V.
     - Extracted bank: ``comp`` deviation 0.0024 % at tt, 0.0024 % at
       ss_cold and 0.0027 % at ff_hot over 0.7 to 5.0 V. The MSB's bulk
       current at 5.0 V is 441 uA against 6.0 mA of drain current at tt (its
       first finger times 128), returned through its own source.
   * - R3
     - serious
     - A sign-only search leaves a residual anywhere within one LSB instead
       of half an LSB. A trim current from a fixed mirror gives an
       input-referred LSB that grows with 1/gm toward ff_hot. Both extreme
       corners exceed the offset budget.
     - A half-LSB trim cell is on during the search only, so the search rounds
       to the nearest code. Scaled replicas of the input pair make the trim
       LSB, so it tracks the pair's gm. A sixth bit was not taken because the
       specification names a 5-bit DAC.
     - ``sar_rtl`` (tests/rtl/sar_cal_tb.sv, ``make sar-rtl``) with offsets
       0.4 and 0.6 LSB past a code boundary in both signs. ``trim`` at every
       corner. ``cal`` with 12 samples at every corner.
     - ``sar_rtl``: 18303 checks, 0 failures. ``trim``: LSB 0.321 mV at tt,
       0.313 mV at ss_cold and 0.327 mV at ff_hot, moving 1.4 to 2.0 % from
       -40 to 85 °C. ``cal``, 12 samples, extracted bank: worst residual 0.160 mV at tt, 0.134 mV at ss_cold and 0.168 mV at ff_hot.
   * - R4
     - serious
     - At code 0 no tap is joined, vsense drifts low on leakage and vgate with
       Cc rails high. A step to 128 shares that charge with the MSB gate, which
       then carries far more than full scale for about half a microsecond.
     - At code 0, vgate is clamped to ground and Cc is discharged. This is also
       the state that calibration hands to run.
     - ``top`` stepping 128, 0, 128, 0, 255, 0, 1 at ff_hot and ss_cold,
       printing the peak overshoot of each step.
     - ``top``, extracted bank: overshoot of the 0 to 128, 0 to 255 and 0 to 1
       steps below 3e-5 LSB at every corner.
   * - R5
     - moderate
     - At ss_cold ``{vdd}`` is 2.97 V, so an AVDD pin ramped to ``{vdd}``
       through a source impedance settles just below 2.97 V and never crosses
       it. The start measure fails and voids power-up and function at that
       corner.
     - AVDD ramps at 0.33 V/us to ``{vdd}``. Times count from the moment the
       bench source itself reaches the lower of 2.97 V and ``{vdd}``.
     - ``top`` at all three corners, printing its start time.
     - ``top``, extracted bank: start counted at 9.5 us with the bench source
       at 2.97 V, ready 18.19 us later at tt, 18.18 us at ss_cold and 18.20 us
       at ff_hot.
   * - R6
     - moderate
     - The resistor term of the DNL budget left out the mismatch of the
       res_high_po heads, so the unit resistor varies more than budgeted.
     - The resistor term is recomputed with the heads for a unit of w 1.41 µm
       and l 11.8 µm.
     - ``dnl`` with mismatch.
     - ``dnl``, 8 samples, extracted bank: worst 0.268 LSB at tt, 0.269 LSB
       at ss_cold and 0.274 LSB at ff_hot, against 0.8 LSB.
   * - R7
     - moderate
     - At code 255 the noise bench holds 17 fully-on nfet_g5v0d10v5 switches.
       The PDK gives their channel noise as negative, so ``.noise`` reads low
       or nan, although the MSB gate switch is a real source above the loop
       bandwidth.
     - The noise bench prints each block's contribution and replaces a fully-on
       switch's channel term with 4kT gds from its operating point. The figure
       is reported as an estimate.
     - ``noise_ka``, a res_high_po resistor in series with an on
       nfet_g5v0d10v5 switch against 4kT/R. Then ``noise`` at every corner
       with no nan and no negative term left.
     - ``noise_ka``: the estimate agrees with 4kT/R within -0.28 % at tt and
       +0.06 % at ff_hot. ``noise``, extracted bank: 2.46 uA rms at tt, 2.09 at ss_cold and 2.89 at ff_hot. The tap and gate switches are estimated through their series lines, and 73 other devices (logic gates and the trim DAC's gate switches) through their own drain resistance, which ``noise_ka`` checks to -0.3 %.
   * - R8
     - moderate
     - With Cc switched out, vgate is a small floating node while vref_por is
       held by its source. The StrongARM's kickback lands on vgate alone and
       leaves a residual offset after the integration gain.
     - A matched MIM capacitor of about 390 fF on the latch's reference input
       (vcompare) is zeroed to vref_por and released with vgate, so the kick
       is common mode.
     - ``cal`` with the transconductor offset nulled by the bench, printing
       the latch's effective threshold at vgate.
     - ``latch_cal``, extracted bank: the latch's effective threshold, with the zero-switch injection, is 4.7 uV at the input at tt, 15.1 uV at ss_cold and -16.5 uV at ff_hot, against 50 uV. On the schematic bank the integration gain was 351, 396 and 317, and four mismatch samples at tt gave -4.5 to 6.4 uV.
   * - R9
     - moderate
     - Each folding sink has the gm of the input pair, so its threshold
       mismatch reaches the input unscaled. With the planned sink and top-leg
       sizes, part of a ``cal`` run would fall outside the trim range.
     - Input pair 980 µm² each, folding sinks 648 µm², top PMOS legs 812 µm²,
       with the mirror pole checked. Pre-trim sigma at most 1.0 mV.
     - ``ota`` with mismatch. ``cal`` prints the pre-trim offset at every
       corner. The model runs at least 1000 samples at ss_cold and reports
       the fraction outside the trim range.
     - ``ota`` at tt, 40 samples: pre-trim sigma 0.785 mV. ``cal``, 12 samples:
       trim codes 10 to 22 of 0 to 31 at every corner, so every sample is
       inside the trim range. The model, 10,000 samples at each corner: pre-trim sigma 0.80 mV and no sample outside the trim range.
   * - R10
     - moderate
     - A Kelvin tap at the end of a long unit collector sees part of the
       collector's resistance. An interleaved array, or a block fed at one
       end, puts the MSB tap past its budget, and one lumped resistor per
       branch in the strap script would hide it.
     - Bits 5 to 7 are placed in compact blocks, and each Kelvin line joins its
       collector at the mean-potential point. The strap script adds a per-unit
       network from the drawn geometry. The MSB budget is 30 mΩ.
     - A unit test of the strap script (a uniform line fed at one end gives
       R/3 at the end tap and about 0 at the mean-potential point), then
       ``dnl`` on the extracted view.
     - ``python3 -m aubris.straps`` on the drawn bank: the MSB adds 13.4 mΩ
       (1.4 mΩ in its collector, 11.9 mΩ in its ground return) against
       30 mΩ, -0.073 LSB at code 128. Every lower branch is within its scaled
       budget (table in the datasheet). The strap tests of
       ``tests/test_straps.py`` pass. ``dnl_extracted`` (8 samples, tt):
       worst 0.268 LSB. ``dnl`` on the extracted bank, 8 samples: 0.268,
       0.269 and 0.274 LSB at tt, ss_cold and ff_hot.
   * - S1
     - serious, held
     - If DVDD rises after AVDD, the logic is never reset and the laser
       current is uncontrolled.
     - power_good is also held low until a detector in the AVDD domain (por)
       sees DVDD above about 1.3 V. Every level_up output is forced low while
       power_good is low, so the gate clamps hold.
     - ``por`` at every corner. ``order``, a top-level run with DVDD rising
       after AVDD.
     - ``por``: dvdd_gate_ok = 1 at tt, ss_cold and ff_hot, DVDD threshold
       1.32 V at tt. ``order``, extracted bank: iout stays below 0.05 uA while DVDD is absent, and the code-128 current is within 0.052 % at tt, ss_cold and ff_hot. After a 5 us DVDD dropout the circuit recalibrates.
   * - S2
     - moderate, held
     - The trim is set once at power-up, but its input-referred value drifts
       with temperature.
     - Replicas of the input pair at its current density make the trim LSB,
       so it tracks gm (as for R3).
     - ``trim`` over temperature. ``drift``, a mismatch run that trims at
       -40 °C and measures at 85 °C.
     - ``trim`` at tt: 1.7 % from -40 to 85 °C. ``drift``, 4 samples, extracted bank: residual at 85 °C at most 0.137 mV (tt), 0.141 mV (ss_cold) and 0.182 mV (ff_hot) with the code found at -40 °C.
   * - S3
     - moderate, held
     - The code-0 clamp had no defined control.
     - zero with cal high is the vref_por hold. zero with cal low, in run and
       at code 0 only, is the ground clamp.
     - ``sar_rtl`` powers up at code 0, then steps to 128. ``code0`` does the
       same on the circuit.
     - ``sar_rtl``: passes, within its 18303 checks. ``code0``, extracted bank: the code-128 current is within 0.052 % and the step overshoots by less than 2e-6 LSB at tt, ss_cold and ff_hot.
   * - S4
     - serious, held
     - The code bus has no timing relation to clk, so a bus caught mid-change
       could enable a code that was never applied.
     - Each code bit passes two flops, and enable changes only when two
       successive samples of the whole bus agree.
     - ``sar_rtl`` steps 127 to 128 with the bits skewed around the clock
       edge.
     - ``sar_rtl``: enable shows only 127 or 128.
   * - P1
     - serious
     - In the top bench at tt, iout reached 14.4 mA for about 2 us while AVDD
       ramped through 0.2 to 0.9 V, before power_good and at any code.
       vref_por, present from the start, reached vgate through the zero
       switches' PMOS, whose n-wells sat on the low AVDD, and the gate
       transmission gates passed vgate to every branch.
     - The zero switches are NMOS only, so no switch has a PMOS toward a
       reference. The design no longer depends on the order of its pins.
     - ``ramp``, a row of the project's own (``ramp_iout``, at most 5 uA from
       the start of the ramp to power_good) with the references on from the
       start and ramped with AVDD, at every corner.
     - ``ramp``, extracted bank: 1.63 uA at tt, 0.55 uA at ss_cold and
       0.96 uA at ff_hot in both orders, against 14.4 mA before the fix
       (schematic, tt).
   * - P2
     - moderate
     - The 255 to 0 step peaked at 13.6 mA for about a nanosecond at tt, and
       top printed the overshoot of the up-steps only.
     - top prints the peak of every step, down-steps too, and the laser
       stand-in has a 1 nH bond wire. The peak is not removed. The enable
       edges couple through the gate switches into vgate (+42 mV at tt) and
       the branch gates, and the branches draw the drain node's charge,
       which the pin then refills: the pin dips by 27 mV and the source
       delivers 0.095 pC above full scale in about 0.2 ns (schematic, tt).
     - ``top`` at every corner.
     - ``top``, extracted bank: the 255 to 0 step peaks at 14.11 mA at tt
       (27 LSB above full scale), 12.84 mA at ss_cold and 15.85 mA at
       ff_hot, and each 128 to 0 step 4.3, 3.8 and 4.5 LSB above code 128.
       Up-steps overshoot by less than 3e-5 LSB.
   * - P3
     - moderate
     - The branch p-well junction was an ideal capacitor because the kit's
       pw2dn diode had given 12 mA in a reverse-biased junction, so its
       leakage at 85 C was missing, and an ideal element fails LVS.
     - The 12 mA came from the combined library's pw2dn model, whose series
       resistance over an area in µm² is a fraction of a picoohm and costs
       ngspice about 1e-4 A at every node the diode touches. The junction is
       the kit's noresistor model of the same diode, anode on the p-well, in
       aubris_core on each tap with the drawn pocket's area, because Magic
       gives no device for it.
     - ``comp`` prints iout at code 0 and 5.0 V and the wells' leakage.
     - ``comp``, extracted bank, code 0 and 5.0 V: iout 2.0 nA at tt and
       31 nA at ff_hot. The wells carry 146 pA from AVDD at ff_hot, of which
       ngspice's gmin accounts for about 26 pA.
   * - P4
     - minor
     - The sign-off configuration mixed benches, rows and faults, and the
       top deck's code schedule had a second copy in the post.
     - The configuration is grouped (block benches, benches of the
       specification's rows, benches and rows of the project's own, faults).
       The post reads the code steps from the bench's own code bus.
     - ``tests/test_measure.py`` reads a skewed bus as one step.
     - Read. The tests pass.
   * - P5
     - serious
     - With vref_por at 0 V until 22 us after AVDD (cal bench, tt), the search
       ran with the trim DAC and the zero switches at 0 V, ready rose with
       trim code 0, and the code-128 current stayed 3.3 % high. Both
       comparators of por read good when their vref_por device is off.
     - A detector that conducts only while vref_por is above about 1.0 V and
       ibias flows is a third input of the power_good gate, so power_good is
       low until both are valid and falls again when either drops.
     - ``late_ref``, a row of the project's own (``late_reference``, within
       1 %) with vref_por and with ibias arriving 20 us after AVDD, at every
       corner. ``por`` checks power_good with vref_por absent, with a
       vref_por dropout and with an ibias dropout.
     - ``late_ref``, extracted bank: 0.050 %, 0.052 % and 0.037 % at tt,
       ss_cold and ff_hot for either late input, trim code 15 at every corner. ``por``: every check passes at every
       corner.
   * - P6
     - serious
     - With the laser pin pulled from 1.5 V to 0.2 V for 5 us at code 128 and
       returned in 1 us (core bench, tt), vgate wound up from 1.165 V to
       1.53 V and iout peaked at 12.5 mA against 6.40 mA on recovery. Nothing
       bounded vgate while the output was out of compliance.
     - A pin monitor (``pin_monitor``) compares iout with a third of vref_por
       (0.4 V). While the pin is below it, the calibration switches clamp
       vgate and discharge Cc as at code 0, so the current comes back from
       zero when the pin recovers. The disable input shares the clamp.
     - ``dropout``, a row of the project's own (``dropout_recovery``, at most
       1 LSB): the pin returns from 0 V and from 0.2 V at codes 128 and 255,
       at every corner.
     - ``dropout``, extracted bank, tt: the same case without the monitor
       (its output tied low in a copy of the run) winds vgate to 1.58 V and
       peaks 131 LSB above the code's current. With it, vgate stays clamped
       near 40 mV during the dip and the peak is below 0.001 LSB at every
       case and corner (table in the datasheet).
   * - Q1
     - serious
     - Core bench, tt, code 255: a 20 Ohm laser stand-in whose supply sags
       from 1.5 to 0.75 V gives 50 clamp events at about 2.2 MHz, a sawtooth
       from 0.10 to 8.62 mA. A diode laser from a supply sagging 3.3 to 2.8 V
       gives 25 trips in 17 us. The pin monitor has no hold, and each release
       lets the laser's own drop pull the pin under its threshold again.
     - The pin monitor latches its first trip while the logic raises
       ``arm``. The logic holds the output off for 8 us after each trip,
       restarts it only after 2 us in compliance with the latch armed, and
       at the fourth trip latches ``fault`` (three restarts at most), which
       keeps the output off until ``disable`` has been high for 10 us and is
       released, or a power cycle. Turning the output off gives the timing.
     - ``headroom`` (a diode laser whose supply drops to 0 V for 5 us, then
       sags from 3.3 to 1.9 V, then a 10 us ``disable``) and ``open`` (an
       open laser at code 0 through calibration and a ``disable`` pulse, then
       code 255, a reset with the laser still open, then its contact
       closing), whole circuit, rows of the project's own at every corner
       (``fault_time``, ``fault_restarts``, ``fault_off``,
       ``fault_reset_clears``, ``fault_reset_return``,
       ``fault_reset_overshoot``, ``fault_dropout``, ``fault_dropout_peak``,
       ``fault_open_time``, ``fault_open_again``, ``fault_open_off``,
       ``fault_quiet``); the Icarus cases of the logic; the planted bug
       ``fault_not_latched``.
     - Rechecked on the regulated cascode before the fix (a copy of ``sag``,
       tt, code 255, extracted bank, the laser's supply sagging from 3.3 to
       2.2 V and held 20 us): 40 trips at about 1.9 MHz, iout 1.01 to
       12.76 mA. After the fix (``signoff sim`` of ``headroom`` and ``open``,
       extracted bank, tt / ss_cold / ff_hot): ``fault`` 39.6 / 39.5 /
       39.5 us after the pin left compliance, three restarts of about 1 us
       each, iout while latched 0.10 / 0.08 / 0.11 uA, back within 1 % 2.77 /
       2.70 / 2.87 us after the reset with no overshoot above 0.003 LSB; the
       open laser raises ``fault`` 32.6 / 32.6 / 32.1 us after the code step
       and again 31.6 us after the reset; no fault through the dropout, the
       calibration, code 0 or ``disable``. Each restart lifts the pin 0.5 to
       0.9 V above the laser's supply for under 1 us, because the cascode's
       gate rises before the current does. Not run: mismatch samples of
       these benches, a laser supply that sags more slowly than the 64-clock
       clearing of the trip count.
   * - Q2
     - serious
     - Core bench, tt, code 255: a 1 V/us pin ramp from 0.7 to 5.0 V kept iout
       17 LSB above its static value, and a dip from 1.5 to 0.79 V returned
       with a 46 LSB peak. The pin was the bank's drain, and its edges reached
       vgate through the fingers' gate-drain capacitance (about 1.2 pF).
     - A common-gate cascode (192 fingers, w 16 l 0.5, 3072 um) between
       ``iout`` and the bank, in an isolated p-well on its own source and drawn
       with the bank. A PMOS follower from a replica holds its gate, with a
       low-pass on the follower's gate. This is not enough for the rows (see
       Result); the attempts are in the design failures. The pin monitor keeps its 0.6 V
       threshold, which now sits between the new saturation edge (0.36 V at
       ss_cold to 0.53 V at ff_hot, where vgate has risen 10 mV, code 255,
       schematic DC sweeps) and 0.7 V.
     - ``pin``, rows of the project's own (``pin_ramp`` and ``pin_dip``, at
       most 1 LSB, codes 128 and 255) at every corner; ``comp`` and
       ``dropout`` at every corner.
     - Unmet, in the pending list. ``pin``, extracted bank, CI run: ramps
       0.74, 0.47 and 1.26 LSB at code 128 and 3.04, 1.72 and 5.84 LSB at
       code 255 (tt, ss_cold, ff_hot); worst dip 1.52, 1.02 and 2.65 LSB at
       code 128 and 5.62, 3.30 and 10.95 LSB at code 255, always the dip to
       0.7 V.
       Schematic bank, tt, code 255: ramps 2.93 LSB, dip to 0.7 V 5.25 LSB.
       A regulated cascode reached 0.54 and 2.05 LSB there but its DC
       benches did not converge on the extracted bank, so it is not used.
       ``comp`` at ff_hot, extracted bank: 0.00026 %.
   * - Q3
     - moderate
     - Top bench, tt, 50 mOhm and 1 nH between the die's vss and the board,
       vref on the board: full scale 0.43 % low, an error that grows with the
       code.
     - ``vss_sense``, a Kelvin return drawn from the bank's ground plate at its
       mean-potential point through a met3 net tie, and its strap in the strap
       network. The datasheet says how to tie the references and grounds.
     - ``kelvin``, a row of the project's own (``kelvin_return``, within
       0.15 %) at every corner, which also prints the error with vref on the
       board ground.
     - ``kelvin``, extracted bank, CI run: 0.139 %, 0.139 % and 0.135 % at
       tt, ss_cold and ff_hot with vref on ``vss_sense``. With vref on the
       board ground, -0.324 % at tt (schematic bank, ``signoff sim``).
   * - Q4
     - minor
     - With disable held, the enable edges at the end of calibration and when
       power_good falls ring through the 1 nH bond wire (517 uA for about
       1.6 ns at ff_hot, code 255), and the 255 to 0 step peaks 26.7 to
       28.9 LSB for under 1 ns.
     - Explained, not removed. The peaks come from the enable edges, whose
       charge reaches the bank's gates and drains, and through the cascode the
       pin. The cascode does not remove them.
     - ``top`` and ``disable`` print the peaks.
     - ``top``, extracted bank, CI run: 255 to 0 peak 31.8, 28.0 and
       35.9 LSB, 128 to 0 3.8, 3.5 and 4.5 LSB (tt, ss_cold, ff_hot), against
       26.7, 24.2 and 28.9 and 4.3, 3.8 and 4.5 LSB before the cascode. The
       255 to 0 peak grew by 3 to 7 LSB, all under 1 ns; with the regulated
       cascode it was 24.4 LSB at tt (schematic bank), so the cascode's gate
       bias moves it. Not removed. With the gate amplifier as built (CI run
       of 24 December 2026): 255 to 0 16.8, 15.1 and 17.9 LSB, 128 to 0 2.6,
       2.3 and 2.8 LSB.
   * - T1
     - serious
     - ``pin`` with the drains saved, code 255: the drains followed the pin by
       40 to 90 mV over 0.7 to 5.0 V (the passive cascode's gain is 21 to 45),
       the branches neared their saturation edge at 0.7 V, and vgate rose
       0.61 to 5.39 mV to hold the current. The dip peaks followed the shift:
       5.62, 3.30 and 10.95 LSB (tt, ss_cold, ff_hot), 4.76 LSB at ss_hot.
     - A gate amplifier, ``spice/cascode_amp.spice``: a PMOS pair compares
       the drains with 5/12 of vref_por (0.50 V) and a PMOS follower of 70 uA
       drives vcasc, 80 uA in all, the follower bias's budget. While the bank
       carries no current (calibration, code 0, disable, a low pin, before
       power_good) it turns the cascode off and holds the drains at the
       reference.
     - ``comp`` prints the drains' and vgate's motion over 0.7 to 5.0 V at
       every corner; ``pin`` (``pin_ramp``, ``pin_dip``); ``casc_loop``
       (``cascode_stability``, at least 45 deg at codes 1, 128 and 255, pin
       at 0.7 and 5.0 V); ``casc_start`` and ``casc_step`` (power-up at
       code 255 and steps from code 0, peaks at most 1 LSB, current within
       1 %), every corner; ``pin`` at ss_hot with the crossings.
     - ``comp``, CI run of 24 December 2026, extracted bank: the drains
       move 1.92, 1.54 and 2.36 mV and vgate 0.065, 0.032 and 0.133 mV over
       0.7 to 5.0 V at code 255 (tt, ss_cold, ff_hot), against 116 mV of
       drain motion (tt) before. ``pin``, same run: ramps 0.58, 0.41 and
       0.84 LSB at code 255 (met); dips 2.17, 1.63 and 3.17 LSB at code 255
       and 0.95, 0.84 and 1.23 LSB at code 128 (unmet, pending; three
       attempts and their analysis in the design failures). ``casc_loop``:
       50.4, 51.6 and 48.0 deg. ``casc_start``: peaks at most 1.8e-4 LSB,
       current within 0.139 %. ``casc_step``: peaks at most 0.034 LSB.
       ``pin`` at ss_hot with the crossings (``signoff sim``): ramps 0.26 and
       0.60 LSB, dips 0.98 and 2.24 LSB (codes 128 and 255).
   * - T2
     - moderate
     - The cascode's isolated p-well (the drains' net) had no junction
       device. AVDD absent and the pin at 5.0 V, the drains floated to
       1.1 V, where silicon forward-biases that junction into AVDD.
     - The kit's p-well junction on ``drain``, with the drawn pocket's area
       (3452.1 um2) and its perimeter (235.7 um) given as 226.5 um2 more area,
       since the sidewall term stopped a power-up at -40 C (design failures,
       "The cascode's sidewall junction stops a power-up at -40 C").
     - ``unpowered``, a row of the project's own (``unpowered_iout``, at most
       5 uA) with AVDD absent, DVDD present and absent, the pin swept to
       5.0 V, every corner.
     - ``unpowered``, CI run of 24 December 2026: at most 0.0010,
       0.00093 and 0.026 uA (tt, ss_cold, ff_hot), DVDD present or absent.
   * - T3
     - minor
     - ``vss_sense`` tied to the board through 50 mOhm beside the die's
       ``vss`` bond carried 0.375 mA and moved full scale by -0.46 %.
     - The pin table and the wiring section of the datasheet say that
       ``vss_sense`` connects to vref's return alone.
     - ``kelvin`` with ``tie`` 1 prints the Kelvin bond's current.
     - ``kelvin``, tt, extracted bank, ``signoff sim``: tied, 0.37 mA and
       -0.32 % (vref on the board ground: -0.35 %; as intended: 0.14 %).
   * - T4
     - minor
     - README and datasheet gave two result tables from two versions.
     - One table of every row at every corner from one CI run, naming it.
     - Read at the next review.
     - Done in the README and the datasheet's Results.
   * - T5
     - serious
     - CI ended SIGNOFF FAIL: ``dnl`` at ss_cold, sample 3, had not finished
       after 30 minutes, with 167 gmin-stepping notes. The sweep started at
       code 0 with the drains floating.
     - The idle state defines the drains at code 0. The benches start from
       nodesets of the drains, vcasc, the amplifier's output and power_good,
       with 1000 iterations for an operating point; KLU left the transients
       that start in run. ``make convergence`` counts the stepping notes of
       a run folder, and CI prints the counts. ``dnl`` gets 60 minutes a run.
     - The stepping counts of the CI run, bench by bench.
     - ``make convergence`` on the CI run of 24 December 2026: 289 gmin
       notes over 165 runs of the whole circuit's configuration, no source or
       transient stepping, every run converged. A first CI run of the
       regulated design stepped at nearly every code of every ``dnl`` run at
       ss_cold and was stopped: the amplifier's output nodeset left its
       follower off there, now mended. Left: ``dnl`` 129 (tt samples 2, 3
       and 8, 21 to 28 each; the DC sweep's linear extrapolation of the
       start of each point, which the design failures show), ``unpowered``
       52, ``model`` 40 (38 at ss_cold), ``cal`` 25 (one at a transient's
       first operating point), ``casc_loop`` 12, ``drift`` 6, ``comp`` 5 and
       3 or fewer in the others; the drawn bank's configuration, 128 in
       its ``dnl`` at tt (the same samples). Zero is not reached.
   * - T6
     - serious
     - ``casc_loop`` at fs_hot: 28.8 deg at code 1, pin 0.7 V.
     - A zero: 11.8 kOhm in series with 0.59 pF.
     - ``cascode_stability_crossings``, every crossing, CI.
     - CI, 25 December 2026: at least 74.6 deg.

