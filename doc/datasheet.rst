Aubris datasheet
================

Aubris is an 8-bit current sink for a laser's bias on SKY130, with 50 uA steps
to 12.75 mA and an offset trim found at every power-up. Every figure below
names the bench and corner that made it, and comes from the full sign-off run
of CI unless it says otherwise. In those runs the sense bank is the drawn
layout, extracted with its strap and contact network, and every other block is
its schematic. The corners are tt (27 C, AVDD 3.3 V, DVDD 1.8 V), ss_cold
(-40 C, 2.97 V, 1.71 V) and ff_hot (85 C, 3.63 V, 1.89 V).

Operating conditions
--------------------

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
   * - vref
     -
     - 150
     -
     - mV
   * - vref_por
     -
     - 1.2
     -
     - V
   * - ibias, into the pin
     -
     - 10
     -
     - uA
   * - clk
     -
     - 2
     -
     - MHz
   * - iout voltage
     - 0.7
     -
     - 5.0
     - V

Calibration timing
------------------

The sequence below counts clock periods of ``clk`` from the release of the
logic's reset, which follows ``power_good`` through a two-flop synchroniser.
Each of the five trim bits takes five clocks: the trial code with the zero
phase (2 clocks), integration (2 clocks) and the latch strobe (1 clock).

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

On a 10 us AVDD ramp from 0 to the supply, with DVDD present, the code-128
current is within 1 % of its final value 18.19 us (tt), 18.18 us (ss_cold) and
18.20 us (ff_hot) after the AVDD source crosses 2.97 V (bench ``top``). The
limit is 30 us.

Power-on reset
--------------

``power_good`` rises at 2.721 V (tt), 2.717 V (ss_cold) and 2.723 V (ff_hot)
with a hysteresis of 120, 121 and 115 mV (bench ``por``). It stays low while
DVDD is below about 1.3 V, while ``vref_por`` is below about 1.0 V and while
``ibias`` carries less than 31 to 50 % of its 10 uA (a DC sweep of por alone,
schematic), and it falls again when any of them drops.

Supply and reference order
--------------------------

AVDD, DVDD, ``vref_por`` and ``ibias`` may come up in any order. Until all are
valid every branch gate is clamped. The table gives the largest ``iout`` from
the start of the AVDD ramp to the release of ``power_good`` at code 255, with
``vref``, ``vref_por`` and ``ibias`` on from the start and with them ramped with
AVDD (bench ``ramp``), and the code-128 error after ``vref_por`` or ``ibias``
arrives 20 us after AVDD (bench ``late_ref``).

.. list-table::
   :header-rows: 1

   * - Case
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Largest iout before power_good, either order (uA)
     - 5
     - 1.63
     - 0.55
     - 0.96
   * - Code-128 error, vref_por or ibias late (%)
     - within 1
     - 0.050
     - 0.052
     - 0.037
   * - ready after the late input arrives, vref_por / ibias (us)
     -
     - 19.6 / 19.1
     - 19.6 / 19.1
     - 19.6 / 19.1

A DVDD dropout takes ``power_good`` low, so every gate is clamped and ``iout``
falls to zero for the dropout. When DVDD returns, the logic recalibrates and
the code-128 current is back within 1 % 17.9 us (tt) after DVDD crosses
1.71 V (bench ``order``). Note that ``vref`` is not watched. A ``vref`` that
arrives after the calibration was not simulated.

Code steps
----------

Each step up settles without overshoot, below 3e-5 LSB (bench ``top``). A step
down peaks for a fraction of a nanosecond. The enable edges couple through the
gate switches into ``vgate`` and the branch gates, the branches draw the drain
node's charge, and the laser, behind its 1 nH bond wire in the bench, refills
it. At tt on the schematic the pin dipped by 27 mV and 0.095 pC flowed above
full scale in about 0.2 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - 255 to 0, peak (mA)
     - 13.97
     - 12.63
     - 15.69
   * - 255 to 0, above the full scale (LSB)
     - 23.9
     - 20.0
     - 25.8
   * - 128 to 0, above code 128 (LSB)
     - 2.6
     - 1.0
     - 3.2

During calibration every gate is clamped, but the first zero phase, where
``vgate`` steps to ``vref_por``, couples into the pin for about 0.6 ns with a
peak of 7.8 uA (bench ``ramp`` at code 255, tt, read from its waveform). No row
measures that window.

At code 0 and 5.0 V on the pin, ``iout`` is 2.0 nA at tt and 31 nA at ff_hot,
and the branch p-well junctions carry 146 pA from AVDD at ff_hot, of which
ngspice's gmin accounts for about 26 pA (bench ``comp``).

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Full-scale current
     - 12.6225 to 12.8775 mA at tt
     - 12.780
     - 11.630
     - 14.401
     - ``top``
   * - Full-scale error against 255 x Vref / R_unit
     - within 1 %
     - 0.081
     - 0.087
     - 0.071
     - ``top``
   * - AVDD quiescent current
     - 300 uA at tt
     - 110.3
     - 105.2
     - 115.4
     - ``top``
   * - Deviation from the 2.5 V current, 0.7 to 5.0 V, code 255
     - 1 %
     - 0.0024
     - 0.0024
     - 0.0027
     - ``comp``
   * - Worst DNL over all codes, 8 mismatch samples (LSB)
     - 0.8
     - 0.200
     - 0.212
     - 0.204
     - ``dnl``
   * - Residual offset after trim, 12 mismatch samples (mV)
     - 0.6
     - 0.161
     - 0.134
     - 0.165
     - ``cal``
   * - Phase margin, codes 1 and 255
     - at least 45 deg
     - 77.4
     - 78.2
     - 76.7
     - ``loop``
   * - Output noise, code 255, 1 kHz to 10 MHz (uA rms, estimate)
     - 15
     - 2.46
     - 2.09
     - 2.89
     - ``noise``

The full-scale current follows the sheet resistance of res_high_po, which
moves by about 15 % at the resistor corners, so its absolute value is held at
tt only. The error against the corner's own unit resistor is held everywhere.

Drawn sense bank
----------------

The bank measures 161.8 x 236.1 um (38196 um2). ``aubris/straps.py`` computes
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

With the extracted bank and no mismatch, the worst DNL at tt is 0.103 LSB, at
the 191 to 192 step (a one-sample ``dnl`` run outside the sign-off). The
worst DNL of the analog configuration, with the bank extracted and 8 mismatch
samples at tt, is 0.200 LSB (``dnl_extracted`` in ``signoff run signoff/sense_bank.toml``, limit 0.8 LSB).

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
unit resistors (0.61 % each at tt, the model's ``unit_sigma_pct``). The model's sigma
comes from 10,000 samples, and the ``dnl`` bench prints the same steps for
each of its 8 samples (``step_128_lsb`` and ``step_129_lsb``). The 8 samples
bound the sigma only loosely, to about 0.04 to 0.12 LSB for the 127 to 128
step at 95 % confidence.

.. list-table::
   :header-rows: 1

   * - Sigma at tt (LSB)
     - Model, 10,000 samples
     - Transistors, 8 samples
     - Transistor samples, lowest and highest
   * - 127 to 128
     - 0.098
     - 0.059
     - -0.087, 0.063
   * - 128 to 129
     - 0.0072
     - 0.0052
     - -0.0097, 0.0059

What is not verified
--------------------

- The crossings of the corners (slow and cold at high supply, fast and hot at
  low supply, passives against transistors) have not been run on the drawn
  bank.
- Only the sense bank is drawn. Every other block is simulated as its
  schematic with estimated wire loads.
- A ``vref`` that arrives after the calibration.
- The noise figures are estimates from ``.noise``.
