Aubris user guide
=================

Aubris sinks a programmable current into the pin ``iout`` for the bias of a
laser. The current is ``code`` x 50 uA, so code 255 gives 12.75 mA, and it
holds anywhere from 0.7 to 5.0 V on the pin. The block calibrates its own
amplifier offset each time it powers up.

The other documents in this folder are the datasheet (``datasheet.rst``), the
disable input, calibration on request, dropout protection and the laser
fault (``output_control.rst``), the runs at the crossings of the corners
(``crossings.rst``), the table of the design reviews' findings
(``design_review.rst``) and the design failures met so far
(``failures.rst``).

How it works
------------

Branch i is an nfet_g5v0d10v5 whose source sits on 2^i parallel res_high_po
units of 3 kOhm, so the branch carries its source voltage over 3 kOhm / 2^i.
All enabled branches share one gate line, ``vgate``, driven by a folded-cascode
transconductor with a PMOS input pair. The transconductor's inverting input,
``vsense``, is joined to each enabled branch's source tap through a tap switch
of 2^i unit fingers. Because the tap conductances are weighted like the branch
resistors, ``vsense`` is the current-weighted mean of the taps, and the loop
sets the total current to ``code`` x Vref / R_unit. A branch's own gate-source
error only moves current between the branches and cancels in the total.

Each branch NMOS sits in its own isolated p-well over deep n-well, with its
body on its own source. The impact-ionisation current that the NMOS draws at a
high output voltage then returns through its own sense resistors and is
regulated.

A disabled branch has its tap switch open and its gate clamped to ground. At
code 0 the gate line itself is clamped to ground and the compensation capacitor
is discharged, so every step up from code 0 starts from below and cannot
overshoot.

Power-up and calibration
------------------------

The power-on reset holds ``power_good`` low while AVDD is below its threshold
(2.72 V rising, 2.60 V falling at tt), while DVDD is below about 1.3 V, while
``vref_por`` is below about 1.0 V and while ``ibias`` carries less than about a
third of its 10 uA. While ``power_good`` is low every level shifter into the
AVDD domain is forced low, so every branch gate is clamped whatever the logic
does, and the logic is held in reset. The supplies and references may come up
in any order. If ``vref_por``, ``ibias`` or DVDD drops later, ``power_good``
falls and the calibration runs again when it returns.

No switch of the AVDD domain has a PMOS toward ``vref`` or ``vref_por``, so a
reference that is present before AVDD cannot reach ``vgate`` or feed AVDD
through an n-well. Note that ``vref`` itself is not watched. A ``vref`` that
arrives after the calibration leaves the trim found with the transconductor's
inputs at 0 V, which was not simulated.

After reset the logic waits 8 clocks and then searches the 5-bit trim code,
MSB first, with the loop open. For each bit the transconductor's inputs are
shorted to ``vref``, ``vgate`` and the latch's reference capacitor are held at
``vref_por`` (1.2 V), and then both are released together. ``vgate``
integrates the transconductor's output current for 1 us, and the StrongARM
latch compares it with the reference. A latch offset therefore reaches the
input divided by the integration gain, near 250. A half-LSB trim cell is on
during the search only, so the search rounds to the nearest code. The trim
LSB is about 0.32 mV at the input and follows the input pair's gm over process
and temperature.

When the search is done the logic closes the loop, applies the code and raises
``ready``. The datasheet gives the timing.

The drawn sense bank
--------------------

The sense bank is the one block that is drawn (``layout/sense_bank.py``, which
writes ``build/gds/sense_bank.gds``). Its 255 res_high_po units stand in ten
rows of 34 with a ring of dummies. Bits 5 to 7 are compact blocks of rows, and
bits 0 to 4 share one row, placed symmetrically about its centre so that every
small bit has the same centroid under a linear gradient. Each branch NMOS is
2^i fingers of w 16 um, l 1 um in its own p-well pocket over deep n-well, with
a body tie ring joined to its source. Each Kelvin tap joins its collector strap
at the point whose voltage is the mean of its units' heads.

.. image:: sense_bank_layout.png
   :alt: Layout of the sense bank

Magic extracts capacitance only, so ``aubris/straps.py`` reads the drawn
rectangles of li1, metal and their cuts and adds each unit's strap and contact
network to Magic's netlist (``make pex`` writes
``build/pex/sense_bank.spice``). It prints each branch's added resistance and
its error at the branch's own code. Every bench of the whole circuit simulates
this netlist in place of the bank's schematic. The schematic
(``spice/sense_bank.spice``) holds the devices as Magic extracts them, one
instance a finger and a unit, and serves LVS. Because the p-well junctions are
no device in the extraction, they are kit diodes in aubris_core on the tap
ports.

Changing the code
-----------------

``code[7:0]`` may change at any time. Each bit is synchronised by two flops,
and the branches follow only when two successive samples of the whole bus
agree, so a change is applied 5 clocks (2.5 us at 2 MHz) after it is stable.
A bus caught in the middle of a change is never applied.

``disable`` turns iout off within 1 us at any code without the clock, and
``recal`` reruns the calibration. ``fault`` rises when the pin stays out of
compliance, and ``disable`` resets it. All three are described in Turning the
output off.

Running the benches
-------------------

Every bench is a plain ngspice deck in ``benches/`` and is run through the
sign-off command, which supplies the models, corners and mismatch. Run one
bench at one corner with::

    make bench BENCH=loop CORNER=ss_cold

``make crossings`` runs the block benches, ``dropout``, ``top``, ``pin`` and
``casc_loop`` at the crossings of the corners, outside the sign-off. The
sign-off runs ``casc_loop`` at the crossings itself
(``signoff/aubris_crossings.toml``). ``make plots`` runs ``top``,
``dnl`` (with and without mismatch), ``comp`` and ``noise`` where their runs
in ``build/sim`` are missing or older than their decks, and draws the
datasheet's curves from them.

Every DC analysis of a bench (sweeps, operating points, the operating point
before ``.ac`` and ``.noise`` and the one that starts a transient) is meant to
converge by Newton's steps alone. A point that falls to gmin, source or
transient stepping can give a wrong operating point without an error. Count the
stepping notes of a run folder with::

    make convergence DIR=build/sim/dnl_tt

The benches that judge the specification are listed below. The figures are in
the README and in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``top``
     - The whole circuit with its logic in d_cosim: a 10 us AVDD ramp, code 128,
       then 0, 128, 0, 255, 0, 1 and 128 at 6 us each, the laser behind 1 nH
       and 1 Ω
     - ``ready_us``, ``fs_ma``, ``fs_error_pct``, ``iq_ua``, the peak and
       overshoot of every step, up and down (``peak<k>_<from>_to_<to>_ma``)
   * - ``cal``
     - Power-up to a closed loop at code 128 with mismatch
     - ``residual_mv``, ``trim_code``, ``pretrim_estimate_mv``
   * - ``dnl``
     - A DC sweep of every code at 1.5 V output with a fixed trim, with
       mismatch
     - ``max_lsb``, ``inl_lsb``
   * - ``comp``
     - Code 255 with the output swept from 0.66 to 5.04 V, then code 0 at 5.0 V
     - ``dev_pct``, ``msb_isub_ua``, ``code0_iout_na``, ``well_pa``
   * - ``noise``
     - ``.noise`` at code 255, 1 kHz to 10 MHz
     - ``irms_ua`` and each block's share
   * - ``loop``
     - The closed loop's response from ``vref`` to ``vsense`` at codes 1 and 255
     - ``pm_deg``
   * - ``por``
     - Slow AVDD ramps up and down, and DVDD held low
     - ``rise_v``, ``hyst_mv``
   * - ``model``
     - Block simulations at the corner, the strap network of the drawn bank,
       the core on transistors at codes 0, 63, 64, 127, 128 and 255, the
       noise bench's deck, then the Python model over 10,000 samples
       (``aubris/model.py``)
     - ``fs_agree_pct``, ``step_agree_lsb``, ``noise_estimate_agree_pct``,
       ``residual_max_mv``, ``inl_max_lsb``, the yield of each row
       (``yield_<row>_pct``) and the sigma of the 127 to 128 and 128 to 129
       steps
   * - ``ramp``
     - The AVDD ramp at code 255, with the references on from the start
       (``follow`` 0) or ramped with AVDD (``follow`` 1)
     - ``iout_before_ua``, the largest iout before ``power_good``
   * - ``late_ref``
     - Power-up at code 128 with ``vref_por`` (``late`` 0) or ``ibias``
       (``late`` 1) held off until 20 us after AVDD
     - ``i128_error_pct``
   * - ``dropout``
     - Core at code 128 or 255, the pin pulled to 0 V or 0.2 V (``pin``) for
       5 us and returned in 1 us
     - ``peak_over_lsb``, ``recover_us``, ``gate_max_v``
   * - ``disable``
     - Power-up at code 255, disable for 4 us with the clock running and for
       2 us with it stopped, then a calibration request
     - ``off_us``, ``off_peak_ua``, ``on_us``, ``overshoot_lsb``, ``kept``,
       ``recal_iout_ua``, ``recal_error_pct``
   * - ``headroom``
     - The whole circuit at code 255 into a diode laser whose supply drops to
       0 V for 5 us, then sags from 3.3 V to 1.9 V and comes back, then a
       10 us ``disable``
     - ``fault_us``, ``restarts``, ``trips``, ``off_ua``, ``reset_cleared``,
       ``reset_return_us``, ``reset_overshoot_lsb``, ``dropout_kept``,
       ``dropout_peak_lsb``
   * - ``open``
     - The whole circuit into an open laser: code 0 through calibration and a
       2 us ``disable``, code 255, a 10 us ``disable`` with the laser still
       open, then the laser's contact closing
     - ``quiet``, ``fault_us``, ``cleared_us``, ``again_us``, ``off_ua``

The model needs ``build/gds/sense_bank.gds`` (``make layout``) and stops with
an error without it. It compares its own output noise at code 255 with the
noise bench's deck, which it runs itself on the same netlists, because a row
of the sign-off takes its figure from one bench.

Note that the noise figure is an estimate from ``.noise``. The PDK gives a
fully-on nfet_g5v0d10v5 a channel noise that is negative or not a number, so
the bench replaces the channel term of each tap and gate switch with 4kT gds,
scaled through the metal line in series with it, and that of every other such
device through its own drain resistance (the PDK's rsh x nrd). ``noise_ka``
checks both estimates against 4kT/R on a resistor in series with a switch.
If you change a block, run ``python3 -m aubris.noise_devices`` to renew the
list of devices that the noise bench queries; a test fails while it is out of
date.
