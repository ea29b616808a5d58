Aubris datasheet
================

Aubris is an 8-bit current sink on SKY130 for the bias of a laser in an
optical-link transmitter. It sinks ``code`` x 50 uA into the pin ``iout``, up to
12.75 mA at code 255, anywhere from 0.7 to 5.0 V on the pin. Eight
binary-weighted sense branches share one folded-cascode transconductor, which
regulates the current-weighted mean of the branches' source taps against a
150 mV reference, so the current is ``code`` x Vref / R_unit whatever each
branch's gate-source voltage. A cascode between ``iout`` and the branches
keeps the pin's swing off the branches' drains. At every power-up the block trims the
transconductor's offset with a 5-bit DAC, found by a successive-approximation
search through a StrongARM latch, and a power-on reset keeps the output off
until AVDD, DVDD, ``vref_por`` and ``ibias`` are all valid.

The sense bank (255 res_high_po units, the eight branch NMOS, the output
cascode and the Kelvin return of ``vref``) is the one drawn block. It is clean in DRC and LVS, and every bench of the whole circuit
simulates it as extracted, with the strap and contact resistance computed from
the drawn geometry. Every other block is simulated as its schematic with
estimated wire loads. The user guide describes how the circuit works.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - ``iout``
     - sink
     - pin, 0.7 to 5.0 V
     - laser bias current, ``code`` x 50 uA
   * - ``avdd``
     - supply
     - AVDD
     - analog supply
   * - ``dvdd``
     - supply
     - DVDD
     - logic supply
   * - ``vss``
     - ground
     -
     - one ground for both domains
   * - ``vref``
     - input
     - AVDD
     - 150 mV reference of the current loop, referred to ``vss_sense``
   * - ``vss_sense``
     - ground sense
     -
     - Kelvin return of ``vref`` from the sense bank's ground plate. Connect
       it to ``vref``'s return alone, never to the ground plane or ``vss``
   * - ``vref_por``
     - input
     - AVDD
     - 1.2 V reference of the power-on reset, the zero phase and the trim
   * - ``ibias``
     - input
     - AVDD
     - 10 uA bias current into the pin
   * - ``clk``
     - input
     - DVDD
     - clock of the calibration logic
   * - ``code[7:0]``
     - input
     - DVDD
     - output current code, asynchronous to ``clk``
   * - ``ready``
     - output
     - DVDD
     - high once the calibration is done and the code is applied
   * - ``disable``
     - input
     - DVDD
     - asynchronous, high turns ``iout`` off within 1 us at any code, with or
       without ``clk``, and keeps the trim code
   * - ``recal``
     - input
     - DVDD
     - a rising edge, high for at least two clocks, reruns the calibration
       with ``iout`` off and ``ready`` low
   * - ``fault``
     - output
     - DVDD
     - latched laser fault, high within 100 us once the pin stays out of
       compliance at a nonzero code, with ``iout`` held off; ``disable`` held
       high for 10 us and released resets it

Key parameters
--------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 2.97
     - 3.3
     - 3.63
     - V
   * - DVDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - ``vref``
     -
     - 150
     -
     - mV
   * - ``vref_por``
     -
     - 1.2
     -
     - V
   * - ``ibias``, into the pin
     -
     - 10
     -
     - uA
   * - ``clk``
     -
     - 2
     -
     - MHz
   * - ``iout`` voltage
     - 0.7
     -
     - 5.0
     - V
   * - Output current step
     -
     - 50
     -
     - uA
   * - Full scale (code 255)
     -
     - 12.75
     -
     - mA
   * - AVDD quiescent current, tt
     -
     - 195
     -
     - uA
   * - Drawn sense bank
     -
     - 161.8 x 313.3
     -
     - um

Using the block
---------------

Connect ``iout`` to the laser's cathode. Drive ``vref`` and ``vref_por`` from
low-impedance references (the benches use 50 Ohm and 500 Ohm) and feed 10 uA
into ``ibias``.

Tie the grounds and references as follows:

- Return ``vref``'s source to ``vss_sense``, never to the board ground or to
  ``vss``. The whole sink current leaves through ``vss``, so 50 mOhm of bond
  and board in that path puts 0.64 mV under the sense resistors at full
  scale, a 0.43 % error that grows with the code. ``vss_sense`` is tapped
  from the bank's ground plate and carries no current, so the loop regulates
  against the plate itself. Never tie ``vss_sense`` to the ground plane as
  well: it then carries part of the sink current through its own bond. With
  ``vss_sense`` joined to the board through 50 mOhm and 1 nH beside the
  die's ``vss`` bond, it carried 0.37 mA and full scale read -0.32 %,
  nearly the -0.35 % of ``vref`` returned to the board ground, against
  0.14 % as intended (``kelvin`` bench with ``tie`` 1 and with ``kelvin`` 0,
  tt, code 255, extracted bank, ``signoff sim``).
- Return ``vref_por``'s source to ``vss``. It sets only the reset threshold,
  the zero phase and the trim DAC's reference, none of which sees millivolts.
- ``ibias`` is a current into the pin, so its return does not matter; keep the
  source's compliance below AVDD.
- Give ``vss`` a low-inductance path of its own to the board ground, and run
  the laser's return to the same point. Keep ``clk`` running at 2 MHz. After power-up, wait for
``ready`` before you rely on the current. From then on you can change
``code[7:0]`` at any time. Each bit passes two synchronising flops, and the
branches follow only when two successive samples of the whole bus agree, so a
new code is applied on the fifth clock edge after it is stable and a bus
caught in the middle of a change is never applied.

The corners used throughout are tt (27 C, AVDD 3.3 V, DVDD 1.8 V), ss_cold
(-40 C, 2.97 V, 1.71 V, high resistance and capacitance) and ff_hot (85 C,
3.63 V, 1.89 V, low resistance and capacitance).

Output pin
----------

A common-gate cascode (192 fingers of nfet_g5v0d10v5, w 16 um, l 0.5 um) sits
between ``iout`` and the branches, in an isolated p-well tied to its source,
so its impact-ionisation current still returns through the sense resistors.
An amplifier drives its gate and holds the branches' drains at 5/12 of
``vref_por`` (0.50 V), whatever the pin does: a PMOS pair compares the drains
with that reference and a PMOS source follower drives the gate. The
amplifier draws 80 uA. Its loop crosses at 15 to 55 MHz at codes 128 and 255
at tt, ss_cold and ff_hot. It keeps at least 74 deg of phase margin at codes
1, 128 and 255, with the pin at 0.7 or 5.0 V, at those corners and the seven
crossings of the corners (``casc_loop``, extracted bank, the CI run of
25 December 2026). A zero in its compensation holds code 1, whose 50 uA
leaves the drains slow. While no current flows (calibration, code 0,
``disable``, a pin below 0.6 V, and before ``power_good``) the cascode is off
and the drains sit at the reference.

Over 0.7 to 5.0 V on the pin at code 255 the drains move by 1.92, 1.54 and 2.36 mV
and vgate by 0.065, 0.032 and 0.133 mV (tt, ss_cold and ff_hot, ``comp``, extracted bank, the CI run of 25 December 2026). Slow changes of the pin therefore
leave the current where it is. A 1 V/us ramp from 0.7 to 5.0 V and back moves
iout by up to 0.52, 0.36 and 0.79 LSB at code 255 and 0.24, 0.20 and 0.31 LSB at code 128
(tt, ss_cold, ff_hot). Dips from 1.5 V to 0.7, 0.8 and 1.0 V with 200 ns
edges return with a peak of at most 1.90, 1.45 and 2.97 LSB at code 255 and 0.92, 0.77 and 1.13 LSB at code 128
(tt, ss_cold and ff_hot, ``pin``, extracted bank, the same CI run). The peak is a spike of about 10 ns at the start of the rising
edge: the edge drives about 5.6 uA into the cascode's gate through its
1.4 pF of gate-drain capacitance, faster than the follower can hold the
gate. It misses the project's 1 LSB row, which stays open. Keep the laser's
supply free of fast steps, or filter it, if your link needs the bias
steadier than this.

The pin's small-signal impedance (``zout`` bench, tt, extracted bank, ``signoff sim`` of the circuit in this version) is:

.. list-table::
   :header-rows: 1

   * - Code
     - 1 kHz
     - 1 MHz
     - 100 MHz
   * - 1
     - 122 MOhm
     - 122 kOhm
     - 1120 Ohm
   * - 128
     - 102 MOhm
     - 88 kOhm
     - 130 Ohm
   * - 255
     - 75 MOhm
     - 48 kOhm
     - 85 Ohm

Below about 1 MHz the two loops set the impedance, and it falls with frequency
as a capacitance would. The pin's own capacitance, read at 1 GHz, is 1.1 to
1.8 pF, with 0.4 to 14 mS of conductance beside it.

Between about 5 and 125 MHz the pin's conductance is negative at codes 128
and 255, because there the gate amplifier's output impedance rises with
frequency, as an inductance's would: down to -1.2 mS near 56 MHz at code 255
and -1.6 mS near 79 MHz at code 128 (tt), -2.9 mS near 100 MHz at code 128
at ss_cold and -0.9 mS near 56 MHz at code 128 at ff_hot (``zout`` at each
corner, ``signoff sim``). At code 1 it stays above -0.1 mS. A laser on the
pin, tens of Ohms, outweighs it by far. An undamped inductor between the pin
and the laser does not: with the pin's 1.8 pF it can resonate in that range
and ring. If you modulate the laser through a bias-T, use a ferrite that is
resistive from 5 to 150 MHz, or put 200 Ohm or less across the inductor, and
keep the path's impedance far above the laser's at the modulation
frequencies. Figure 6 gives the magnitude of Zout over the whole range.

.. figure:: zout.png

   Figure 6. Magnitude of Zout at ``iout`` against frequency at codes 1, 128 and 255, tt,
   extracted bank (``zout`` bench, drawn by ``make plots``).

Calibration timing
------------------

The sequence counts periods of ``clk`` from the release of the logic's reset,
which follows ``power_good`` through a two-flop synchroniser. Each of the five
trim bits takes five clocks: the trial code with the zero phase (2 clocks),
integration (2 clocks) and the latch strobe (1 clock).

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Time at 2 MHz
   * - Synchroniser and start
     - 3
     - 1.5 us
   * - Wait, ``vgate`` held at ``vref_por``
     - 8
     - 4 us
   * - Search, 5 bits of 5 clocks
     - 25
     - 12.5 us
   * - ``ready`` after reset release
     - 36
     - 18 us
   * - A new code applied after it is stable
     - 5
     - 2.5 us

On the 10 us AVDD ramp of bench ``top``, with DVDD present, the code-128
current settles within 1 % of its final value about 18.2 us after the AVDD
source crosses 2.97 V at every corner (the Results section gives each
figure). Figure 1 shows the tt run.

Power-on reset and supply order
-------------------------------

``power_good`` rises near 2.72 V and, on the por bench's 0.1 V/us ramps,
falls about 120 mV lower (figures under Results). The comparator's delay is
part of both figures, so a slower supply change sees less hysteresis. It also
stays low while DVDD is below about 1.3 V, while ``vref_por`` is below about
1.0 V and while ``ibias`` carries less than 31 to 50 % of its 10 uA (a DC sweep of por alone, schematic), and it falls
again when any of them drops. While it is low, every level shifter into the
AVDD domain is forced low, so every branch gate is clamped whatever the logic
does, and the logic is held in reset.

You can bring up AVDD, DVDD, ``vref_por`` and ``ibias`` in any order. The
project's own rows under Results bound the pin current before ``power_good``
with the references on from the start or ramped with AVDD (bench ``ramp``) and
while DVDD is still absent (bench ``order``), and the code-128 current after
DVDD comes up last (``order``) or after ``vref_por`` or ``ibias`` arrives 20 us
after AVDD (bench ``late_ref``). In the ``late_ref`` runs ``ready`` rises
19.6 us after a late ``vref_por`` and 19.1 us after a late ``ibias`` at every
corner.

A DVDD dropout takes ``power_good`` low, so every gate is clamped and ``iout``
falls to zero for the dropout. When DVDD returns, the logic recalibrates and
the code-128 current is back within 1 % 17.9 us (tt) after DVDD crosses
1.71 V (bench ``order``). Note that ``vref`` is not watched. A ``vref`` that
arrives after the calibration leaves the trim found with the transconductor's
inputs at 0 V, and that case was not simulated.

Code steps
----------

Each step up settles with at most 0.04 LSB of overshoot (bench ``top``). A step
down peaks for a fraction of a nanosecond. The enable edges couple through the
gate switches into ``vgate`` and the branch gates, the branches draw the drain
node's charge, and the laser, behind its 1 nH bond wire in the bench, refills
it. At tt on the schematic bank the pin dipped by 27 mV and 0.095 pC flowed
above full scale in about 0.2 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - 255 to 0, peak (mA)
     - 13.64
     - 12.39
     - 15.31
   * - 255 to 0, above the full scale (LSB)
     - 17.0
     - 15.0
     - 18.0
   * - 128 to 0, above code 128 (LSB)
     - 2.6
     - 2.3
     - 2.8

The figures and the overshoot of the steps up are from the CI run of
25 December 2026, with the bank extracted.

A step up first drives the pin the other way. In the tt run of ``top`` (Figure
1, read from its waveform) the current reversed for about a nanosecond by up to
0.39 mA at the 0 to 255 step (0.06 pC), 0.21 mA when code 128 was first applied
with ``ready`` and 0.09 mA at the 0 to 128 step, and for about 5 ns by up to
0.27 mA at the 1 to 128 step. After a step from code 0 the current then stayed
up to 3 uA below zero for 0.24 to 0.39 us, until the gate line rose from
ground. No row measures this reverse current.

During calibration every gate is clamped, but the first zero phase, where
``vgate`` steps to ``vref_por``, couples into the pin for about 0.6 ns with a
peak of 7.8 uA (bench ``ramp`` at code 255, tt, read from its waveform). No row
measures that window either.

At code 0 and 5.0 V on the pin, ``iout`` is 2.0 nA at tt and 31 nA at ff_hot,
and the branch p-well junctions carry 146 pA from AVDD at ff_hot, of which
ngspice's gmin accounts for about 26 pA (bench ``comp``).

Disable, calibration on request and dropout
-------------------------------------------

``disable`` acts on the current loop through its own level shifter, never
through the logic. The calibration switches clamp ``vgate`` and discharge Cc
as at code 0, so the current falls within tens of nanoseconds and comes back
from zero, without overshoot, when ``disable`` falls. ``recal`` reruns the
search of the power-up (18 us at 2 MHz) with ``iout`` off and ``ready`` low.
``pin_monitor`` turns the output off the moment the pin falls below half of
``vref_por`` (0.6 V) and latches that trip, so that the laser's own drop cannot
pull the pin out again as soon as the current returns. The logic restarts the
current from zero 10 us later if the pin is back in compliance, and after the
fourth trip in a row it raises ``fault`` and keeps the output off until
``disable`` has been high for at least 10 us and is released, as TX_FAULT and
TX_DISABLE work in optical transceivers. A dip that stays between 0.6 V and
0.7 V is not caught. The monitor draws 2 uA from ``vref_por`` and about 4 uA
from AVDD. Turning the output off describes all three, with the fault's timing
and a figure, and their rows are among the project's own rows in the Results
table below.

Results
-------

Every figure below comes from one run: the clean-clone CI run of this version on 25 December 2026 (.ci/run with an empty HOME and nothing beside the clone). The
View column says what was simulated:

- extracted: the whole circuit or its core, with the sense bank as the drawn
  layout extracted with its strap and contact network and every other block as
  its schematic (the sign-off prints these rows as schematic, because its
  configuration is of kind models);
- schematic: the block's schematic alone;
- model: the Python model over 10,000 seeded samples, with parameters from block
  simulations at the same corner and the bank extracted;
- logic: the Icarus bench or the routed flow of the calibration logic.

Mismatch rows give the worst of their samples, and every other row the worst
of its runs at that corner (codes, pin voltages, orders). The full-scale
current and the quiescent current are held at tt only. The worst DNL of the drawn bank's own
configuration comes from ``signoff run signoff/sense_bank.toml`` in the same
CI run. The logic rows have no process corner, and the flow times its own slow
and fast corners. The rows after the specification's are the project's own,
for the cases that its design reviews raised.

.. list-table:: Every row of this version
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
     - Bench
   * - Residual offset after trim, 12 samples (mV)
     - at most 0.6
     - 0.159
     - 0.158
     - 0.151
     - extracted
     - ``cal``
   * - Residual offset, stretch (mV)
     - at most 0.3
     - 0.231
     - 0.218
     - 0.241
     - model
     - ``model``
   * - Worst DNL over all codes at 1.5 V, 8 samples (LSB)
     - at most 0.8
     - 0.304
     - 0.314
     - 0.309
     - extracted
     - ``dnl``
   * - Worst DNL, the drawn bank's own configuration, 8 samples (LSB)
     - at most 0.8
     - 0.304
     -
     -
     - extracted
     - ``dnl``
   * - Worst INL, stretch (LSB)
     - at most 1
     - 0.275
     - 0.275
     - 0.282
     - model
     - ``model``
   * - Deviation from the 2.5 V current, 0.7 to 5.0 V, code 255 (%)
     - at most 1
     - 1e-06
     - 1e-06
     - 9e-07
     - extracted
     - ``comp``
   * - Output noise, code 255, 1 kHz to 10 MHz, estimate from .noise (uA rms)
     - at most 15
     - 2.419
     - 2.052
     - 2.852
     - extracted
     - ``noise``
   * - Power-up to calibrated code-128 current (us)
     - at most 30
     - 18.245
     - 18.244
     - 18.299
     - extracted
     - ``top``
   * - Rising reset threshold (V)
     - 2.55 to 2.85
     - 2.721
     - 2.717
     - 2.723
     - schematic
     - ``por``
   * - Reset hysteresis on 0.1 V/us ramps (mV)
     - at least 50
     - 120.0
     - 120.6
     - 114.8
     - schematic
     - ``por``
   * - AVDD quiescent current (uA)
     - at most 300 at tt
     - 195.4
     -
     -
     - extracted
     - ``top``
   * - Full-scale current (mA)
     - 12.6225 to 12.8775 at tt
     - 12.787
     -
     -
     - extracted
     - ``top``
   * - Full-scale error against 255 x Vref / R_unit (%)
     - within 1
     - 0.143
     - 0.148
     - 0.138
     - extracted
     - ``top``
   * - Phase margin of the current loop, worst of codes 1 and 255 (deg)
     - at least 45
     - 77.762
     - 78.487
     - 77.181
     - extracted
     - ``loop``
   * - Model full scale against transistors at trim code 16 (%)
     - within 0.5
     - 0.032
     - 0.035
     - 0.026
     - model
     - ``model``
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - logic
     - ``sar_rtl``
   * - Routing violations
     - 0
     - 0
     -
     -
     - logic
     - ``sar_flow``
   * - Worst setup slack, slow and fast with a 5 % derate (ns)
     - at least 0
     - 397.1
     -
     -
     - logic
     - ``sar_flow``
   * - Worst hold slack, slow and fast with a 5 % derate (ns)
     - at least 0
     - 0.120
     -
     -
     - logic
     - ``sar_flow``
   * - 128 to 129 step change with a 3 mV shift on the LSB NMOS (LSB)
     - within 0.1
     - 0.0031
     - 0.0041
     - 0.0026
     - extracted
     - ``r1``
   * - Switch noise estimate against 4kT/R, through the series wire (%)
     - within 2
     - -0.282
     - -0.486
     - 0.059
     - schematic
     - ``noise_ka``
   * - The same, through the switch's own drain resistance (%)
     - within 2
     - -0.268
     - -0.255
     - -0.287
     - schematic
     - ``noise_ka``
   * - iout while DVDD is absent after AVDD (uA)
     - at most 5
     - 0.096
     - 0.088
     - 0.061
     - extracted
     - ``order``
   * - Code-128 current after DVDD comes up last (%)
     - within 1
     - 0.106
     - 0.103
     - 0.100
     - extracted
     - ``order``
   * - Recalibration after a DVDD dropout
     - 1
     - 1
     - 1
     - 1
     - extracted
     - ``order``
   * - Code-128 current after a power-up at code 0 (%)
     - within 1
     - 0.106
     - 0.103
     - 0.099
     - extracted
     - ``code0``
   * - Overshoot of the 0 to 128 step after a power-up at code 0 (LSB)
     - at most 1
     - 5e-04
     - 2e-04
     - 0.0047
     - extracted
     - ``code0``
   * - Residual at 85 C with the code found at -40 C, 4 samples (mV)
     - at most 0.6
     - 0.127
     - 0.247
     - 0.141
     - extracted
     - ``drift``
   * - Latch threshold in calibration, referred to the input (uV)
     - within 50
     - 4.768
     - 15.177
     - -15.650
     - extracted
     - ``latch_cal``
   * - Largest iout before power_good, references on from the start or following AVDD (uA)
     - at most 5
     - 1.029
     - 2.307
     - 0.685
     - extracted
     - ``ramp``
   * - iout with AVDD absent, DVDD present or absent, pin swept to 5.0 V, code 255 (uA)
     - at most 5
     - 0.001
     - 9e-04
     - 0.026
     - extracted
     - ``unpowered``
   * - Code-128 current with vref_por or ibias 20 us after AVDD (%)
     - within 1
     - 0.106
     - 0.103
     - 0.100
     - extracted
     - ``late_ref``
   * - Model 63 to 64 and 127 to 128 steps against the core on transistors, no mismatch (LSB)
     - within 0.05
     - 6e-04
     - 4e-05
     - 0.0053
     - model
     - ``model``
   * - Model noise at code 255 against the noise bench's deck, worst of three densities and the rms (%)
     - within 10
     - -4.672
     - -3.379
     - -6.942
     - model
     - ``model``
   * - Peak above the code's current after a 5 us pin dropout to 0 V or 0.2 V, codes 128 and 255 (LSB)
     - at most 1
     - 0.082
     - 0.108
     - 0.437
     - extracted
     - ``dropout``
   * - Disable to iout below 5 uA, code 255, clock running or stopped (us)
     - at most 1
     - 0.148
     - 0.164
     - 0.127
     - extracted
     - ``disable``
   * - iout while disabled, from 1 us after disable rises (uA)
     - at most 5
     - 1.061
     - 0.631
     - 1.284
     - extracted
     - ``disable``
   * - Disable falling to within 1 % of the code-255 current (us)
     - at most 10
     - 1.599
     - 1.531
     - 1.708
     - extracted
     - ``disable``
   * - Peak above the code-255 current after disable falls (LSB)
     - at most 1
     - 0.280
     - 0.414
     - 0.136
     - extracted
     - ``disable``
   * - Trim code kept, ready high and no calibration through both pulses
     - 1
     - 1
     - 1
     - 1
     - extracted
     - ``disable``
   * - iout during a calibration on request (uA)
     - at most 5
     - 4.739
     - 2.789
     - 4.522
     - extracted
     - ``disable``
   * - Code-255 current after a calibration on request, against before it (%)
     - within 1
     - -1e-04
     - -2e-04
     - 2e-05
     - extracted
     - ``disable``
   * - Largest iout change during 1 V/us pin ramps, 0.7 to 5.0 V and back, codes 128 and 255 (LSB)
     - at most 1
     - 0.518
     - 0.358
     - 0.795
     - extracted
     - ``pin``
   * - Peak above the code's current after dips from 1.5 V to 0.7, 0.8 and 1.0 V, codes 128 and 255 (LSB); unmet, on the pending list
     - at most 1
     - 1.904
     - 1.453
     - 2.970
     - extracted
     - ``pin``
   * - Full-scale error with 50 mOhm and 1 nH in the vss return, vref on vss_sense (%)
     - within 0.15
     - 0.138
     - 0.139
     - 0.135
     - extracted
     - ``kelvin``
   * - Phase margin of the cascode's own loop, codes 1, 128 and 255, pin at 0.7 and 5.0 V (deg)
     - at least 45
     - 97.234
     - 100.537
     - 87.884
     - extracted
     - ``casc_loop``
   * - Peak above the code-255 current after a power-up at code 255, pin at 0.7 and 5.0 V (LSB)
     - at most 1
     - 2e-05
     - 3e-06
     - 2e-04
     - extracted
     - ``casc_start``
   * - Code-255 current after that power-up (%)
     - within 1
     - 0.138
     - 0.139
     - 0.135
     - extracted
     - ``casc_start``
   * - Peak of the steps from code 0 to 1 and to 255, pin at 0.7 and 5.0 V (LSB)
     - at most 1
     - 0.0029
     - 0.022
     - 0.0063
     - extracted
     - ``casc_step``
   * - Pin below 0.7 V to fault, laser supply sagging to 1.9 V at code 255 (us)
     - at most 100
     - 39.634
     - 39.531
     - 39.490
     - extracted
     - ``headroom``
   * - Restarts of the current before fault, the laser's supply staying short
     - at most 3
     - 3
     - 3
     - 3
     - extracted
     - ``headroom``
   * - iout from 1 us after fault until disable, the laser's supply back at 3.3 V (uA)
     - at most 5
     - 0.097
     - 0.078
     - 0.108
     - extracted
     - ``headroom``
   * - fault low from 2 us after the release of a 10 us disable pulse
     - 1
     - 1
     - 1
     - 1
     - extracted
     - ``headroom``
   * - That release to within 1 % of the code-255 current (us)
     - at most 1000
     - 2.783
     - 2.710
     - 2.878
     - extracted
     - ``headroom``
   * - Peak above the code-255 current after that release (LSB)
     - at most 1
     - 2e-04
     - 3e-04
     - 0.0025
     - extracted
     - ``headroom``
   * - No fault and the current back after a 5 us dropout of the laser's supply
     - 1
     - 1
     - 1
     - 1
     - extracted
     - ``headroom``
   * - Peak above the code-255 current after that dropout, whole circuit with its logic (LSB)
     - at most 1
     - 2e-04
     - 4e-04
     - -4e-04
     - extracted
     - ``headroom``
   * - Step to code 255 into an open laser to fault (us)
     - at most 100
     - 32.656
     - 32.645
     - 32.158
     - extracted
     - ``open``
   * - Release of a 10 us disable pulse, laser still open, to fault again (us)
     - at most 100
     - 31.653
     - 31.649
     - 31.655
     - extracted
     - ``open``
   * - iout from 1 us after each rise of fault, the laser's contact closing (uA)
     - at most 5
     - 0.117
     - 0.096
     - 0.129
     - extracted
     - ``open``
   * - fault low through power-up, code 0 and a 2 us disable pulse, laser open
     - 1
     - 1
     - 1
     - 1
     - extracted
     - ``open``

Full scale at the resistor corners
----------------------------------

The full-scale current follows the sheet resistance of res_high_po, so its
absolute value is held at tt only, and the error against the corner's own
unit resistor is held everywhere. The locked corners move the resistors
together with the transistors. The table below holds the full-scale current
at tt transistors with the resistor and capacitor corner alone moved, from
runs of ``top`` at the crossings (``make crossings``, outside the sign-off,
on the circuit before the pin monitor and the disable input were added). Over
all the crossings of the corners the full scale spans 10.81 mA (ff, 85 C,
high resistance) to 15.46 mA (ss, -40 C, low resistance), -15.4 to +21.0 %
about tt, while the error stays within 0.14 %.

.. list-table:: Full-scale spread with the resistor corner
   :header-rows: 1

   * - Case
     - Full-scale current (mA)
     - Error against 255 x Vref / R_unit (%)
     - View
     - Bench
     - Run
   * - tt res low
     - 14.932
     - -0.136
     - extracted
     - ``top``
     - crossings, tt_rc_low
   * - tt res typ
     - 12.780
     - 0.081
     - extracted
     - ``top``
     - CI
   * - tt res high
     - 11.235
     - 0.084
     - extracted
     - ``top``
     - crossings, tt_rc_high

Curves
------

``make plots`` draws the curves from ``signoff sim`` runs in ``build/sim``.
The PNGs in this folder were drawn by ``python3 -m aubris.plots`` from the run
folders of the CI run (``build/signoff/aubris`` in its clone), except the run
without mismatch in Figure 2, which is a ``signoff sim`` run of the present
circuit at tt (``--samples 0``).

.. figure:: power_up.png
   :alt: AVDD, power_good, ready, trim code and iout against time

   Figure 1. Power-up and code steps, bench ``top`` at tt, with the bank
   extracted, the other blocks schematic and the logic in d_cosim. The AVDD
   source ramps from 0.5 us, ``power_good`` rises at 8.8 us (AVDD 2.74 V), the
   search steps the trim code from 16 through 8, 12 and 14 to 15, and ``ready``
   rises at 26.6 us. The numbers over the bottom trace are the codes on the
   bus. The current follows each change on the fifth clock edge, about 2.1 us
   later.

.. figure:: dnl_inl.png
   :alt: DNL and INL against code

   Figure 2. DNL and INL against code, end-point definition, bench ``dnl`` at
   tt with 1.5 V on the pin and the trim code fixed at 16, the bank extracted
   and the other blocks schematic. The thin lines are the 8 mismatch samples of
   the specification's row and the black line is a run without mismatch.
   Without mismatch the steps stand out every 16 codes in the upper half, up
   where bit 4 turns on (0.098 LSB at 143 to 144) and down where it carries
   into bit 5 or 6 (-0.103 LSB at 191 to 192), so the INL is a sawtooth of
   period 32 with 0.072 LSB at its worst. The samples keep that pattern. Their
   worst steps (0.074 to 0.268 LSB) fall on the steps into codes 32, 128, 144,
   160 and 192, the worst at 127 to 128.

.. figure:: compliance.png
   :alt: iout against the pin voltage at code 255 at three corners

   Figure 3. ``iout`` against the pin voltage at code 255, bench ``comp`` at
   tt, ss_cold and ff_hot, the bank extracted and the other blocks schematic,
   with the trim code fixed at 16. The shaded band is the specified range of
   0.7 to 5.0 V. The lower panel gives the change from the current at 2.5 V,
   which stays between -9 and +27 ppm over the range at every corner and is
   largest at 5.0 V.

.. figure:: noise.png
   :alt: Output noise density at code 255

   Figure 4. Output current noise density at code 255, bench ``noise`` at tt
   (.noise with 1.5 V on the pin), the bank extracted and the other blocks
   schematic, with the four largest groups of generators. Each switch channel
   term that the PDK gives as negative or not a number is replaced by the
   estimate that the noise row uses. The transconductor dominates, with
   flicker noise below about 10 kHz, a floor near 1.9 nA/rtHz up to about
   1 MHz, and a roll-off with the loop's bandwidth above.

.. figure:: sense_bank_layout.png
   :alt: Layout of the sense bank

   Figure 5. The drawn sense bank (``make layout-png``).

Drawn sense bank
----------------

The bank measures 161.8 x 313.3 um (50696 um2, the area that the sign-off
reads). The output cascode is drawn above the branches' drain bar, its
three stacks in one isolated p-well over deep n-well, and the Kelvin line of
``vss_sense`` leaves the middle vss plate at its mean-potential point through
a met3 net tie, which Magic extracts as a res_generic_m3 device and the strap
network joins to the plate's node there. ``aubris/straps.py`` computes
each branch's added resistance from the drawn straps, vias and contacts, with
the vss plates joined at their labels. The error is the change of the branch's
current at its own code.

.. list-table::
   :header-rows: 1

   * - Branch
     - Units
     - Added (mOhm)
     - Budget (mOhm)
     - Error (LSB)
   * - 7
     - 128
     - 13.4
     - 30
     - -0.073
   * - 6
     - 64
     - 19.8
     - 60
     - -0.027
   * - 5
     - 32
     - 39.1
     - 120
     - -0.013
   * - 4
     - 16
     - 57.2
     - 240
     - -0.0049
   * - 3
     - 8
     - 97.4
     - 480
     - -0.0021
   * - 2
     - 4
     - 220.3
     - 960
     - -0.0012
   * - 1
     - 2
     - 497.2
     - 1920
     - -0.0007
   * - 0
     - 1
     - 1078.1
     - 3840
     - -0.0004

Figure 2 shows the DNL that this network leaves without mismatch. The
schematic bank, with no strap resistance, gave 5.6e-5 LSB.

The model (bench ``model``) builds the same network from the drawn bank, with
the currents of the tap switches flowing in it. Without mismatch it gives the
steps at the two largest carries as the core does on transistors with the
extracted bank.

.. list-table::
   :header-rows: 1

   * - Step, no mismatch (LSB)
     - Model, tt
     - Transistors, tt
     - Model, ss_cold
     - Transistors, ss_cold
     - Model, ff_hot
     - Transistors, ff_hot
   * - 63 to 64
     - -0.0042
     - -0.0041
     - -0.0048
     - -0.0046
     - -0.0041
     - -0.0055
   * - 127 to 128
     - -0.0466
     - -0.0459
     - -0.0470
     - -0.0461
     - -0.0491
     - -0.0523

With mismatch, the spread of the two steps around code 128 follows from the
unit resistors (0.61 % each at tt, the model's ``unit_sigma_pct``). The model's
sigma comes from 10,000 samples. The ``dnl`` bench prints the same steps for
each of its 8 samples (``step_128_lsb`` and ``step_129_lsb``), which bound the
sigma only loosely (about 0.07 to 0.21 LSB for the 127 to 128 step at 95 %
confidence). Both columns come from the CI run.

.. list-table::
   :header-rows: 1

   * - Sigma at tt (LSB)
     - Model, 10,000 samples
     - Transistors, 8 samples
     - Transistor samples, lowest and highest
   * - 127 to 128
     - 0.098
     - 0.104
     - -0.268, 0.026
   * - 128 to 129
     - 0.0072
     - 0.0087
     - -0.0160, 0.0095

Model yield and noise
---------------------

The model runs 10,000 seeded samples at each corner, with its parameters from
block simulations at that corner and the bank's strap network read from the
drawn layout. Every sample meets every row that the model computes, so the
yield is 100 % at each corner (CI run, bench ``model``).

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - Yield of the residual offset (0.6 mV), the DNL (0.8 LSB), both stretch
       rows, and all together (%)
     - 100
     - 100
     - 100
   * - Samples whose offset is outside the trim range (%)
     - 0
     - 0
     - 0
   * - Worst residual offset (mV)
     - 0.232
     - 0.218
     - 0.241
   * - Worst INL (LSB)
     - 0.280
     - 0.279
     - 0.288
   * - Worst DNL (LSB)
     - 0.405
     - 0.394
     - 0.424

The model's noise density at code 255 is set against the noise bench's deck,
which the model runs on the same netlists. Both are estimates from
``.noise``, because ngspice has no periodic noise analysis (CI run, bench
``model``).

.. list-table::
   :header-rows: 1

   * - Code 255, model / ``.noise``
     - tt
     - ss_cold
     - ff_hot
   * - Density at 1 kHz (pA/rtHz)
     - 4524 / 4527
     - 3829 / 3832
     - 5404 / 5407
   * - Density at 100 kHz (pA/rtHz)
     - 1889 / 1894
     - 1447 / 1453
     - 2418 / 2423
   * - Density at 1 MHz (pA/rtHz)
     - 1421 / 1425
     - 1168 / 1174
     - 1677 / 1682
   * - 1 kHz to 10 MHz (uA rms)
     - 2.450 / 2.461
     - 2.071 / 2.086
     - 2.882 / 2.892
   * - Worst difference (%)
     - -0.45
     - -0.74
     - -0.33

What is not verified
--------------------

- The crossings of the corners were run once, without mismatch, on each
  block's shortest bench and on ``top``, outside the sign-off. Mismatch runs
  (``cal``, ``dnl``) and the project's own rows were not run there. ``top``
  and the block benches other than ``calsw``, ``loop``, ``comp`` and
  ``dropout`` ran on the circuit before the pin monitor and the disable input
  were added.
- Only the sense bank is drawn. Every other block is simulated as its
  schematic with estimated wire loads, and the whole circuit has no layout.
- A ``vref`` that arrives after the calibration was not simulated.
- The noise figures are estimates from ``.noise``. ngspice has no periodic
  noise analysis, and its devices are silent in transient.
- No row measures the reverse current at a step up or the pin current during
  the first zero phase. Both are read from single tt waveforms.
- The curves of Figures 2 to 4 are at the corners named in their captions
  only. The DNL and noise curves at ss_cold and ff_hot were not drawn.
- The model's spread of DNL and INL and its noise spectrum are not drawn.
