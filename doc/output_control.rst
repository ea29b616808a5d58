Turning the output off
======================

Three conditions turn iout off without touching the code or the trim: the
``disable`` input, a pin that falls out of compliance, and a calibration that
you request with ``recal``. The first two act on the current loop directly.
The calibration switches clamp vgate to ground and discharge the
compensation capacitor Cc, exactly as they do at code 0, so every branch gate
follows vgate down. The same conditions put the output cascode's gate
amplifier in its idle state about 0.3 us later, once the gates are down: the
cascode's gate goes to ground and the bank's drains are held at the
amplifier's reference. When the condition ends, the clamp and the idle state
are released together and the loop brings the current up from zero, as
after a step from code 0, which has no overshoot.

Disable
-------

``disable`` is a DVDD input, asynchronous to ``clk``. It reaches the clamp
through its own level shifter and never through the calibration logic, so it
acts whether or not the clock runs and whatever state the logic is in. The
trim code, the code and ``ready`` are left as they are, and no calibration
runs when ``disable`` falls. While power_good is low the shifter holds its
output low, but the output is then off anyway.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Behaviour
     - Limit
     - Condition
   * - iout below 5 uA after disable rises
     - 1 us
     - any code, clock running or stopped
   * - iout while disabled, from 1 us after disable rises
     - 5 uA
     -
   * - iout within 1 % of the code's current after disable falls
     - 10 us
     - no calibration, same trim code
   * - Peak above the code's current after disable falls
     - 1 LSB
     -

The optical-transmitter multi-source agreements give 10 us for the laser's
turn-off after a disable request, so the 1 us limit leaves the rest of that
time to the module's own logic.

Calibration on request
----------------------

A rising edge on ``recal`` reruns the power-up calibration. The logic
synchronises the request with two flip-flops and acts on its rising edge
only, so a held request calibrates once, and the request must stay high for
at least two clock periods to be seen. One clock after it is taken, ``ready``
falls and every branch is switched off. The search then runs exactly as at
power-up (36 clocks, 18 us at 2 MHz), and ``ready`` rises with the new trim
code and the code applied. A request during a calibration is not queued. Use
it when the die has warmed far from its power-up temperature. The bench
``disable`` requests a calibration after its disable pulses.

Output dropout and laser fault
------------------------------

``pin_monitor`` compares iout with half of vref_por (0.6 V), below the
0.7 V at which the specification starts its compliance range. While the pin
is lower, the branches have left saturation and the loop would wind vgate up
towards AVDD, then overshoot when the pin recovers. The monitor holds the
clamp instead. It does not act during calibration, because the trial phases
hold vgate at vref_por.

Holding the clamp only while the pin is low is not enough on a real laser.
Once the current is off, the laser's own drop is gone and the pin rises back
into compliance. The current then returns, the laser's drop pulls the pin out
again, and the output pulses the laser at about 2 MHz for as long as its
supply stays short. Hysteresis on the monitor cannot stop this, because the
laser's drop at full scale is about 1.7 V.

The monitor therefore latches its first trip. After calibration, at a nonzero
code with ``disable`` low, the logic raises ``arm``, and the first time the
pin falls below 0.6 V the latch holds iout off, whatever the pin does next.
The logic sees the trip within three clocks, shows code 0 to the core for 16
clocks, then arms the latch again with the output still off. If the pin stays
in compliance for the next four clocks, the current restarts from zero as
after a step from code 0. A fourth trip without 64 clocks in compliance
between them latches ``fault``, and the output then stays off until you reset
it. An open laser, which lets the sink pull the pin to 0 V, trips again while
the output is still off, so it raises ``fault`` with no restart at all.
Note that a pin which stays in compliance for more than 32 us between trips
clears the count each time, so a supply that runs short only now and then is
restarted each time and never raises ``fault``.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Clocks
     - At 2 MHz
   * - Trip to code 0 in the logic (the latch holds iout off before)
     - 3
     - 1.5 us
   * - Output held off after each trip
     - 16
     - 8 us
   * - Latch armed, output still off, before a restart
     - 4
     - 2 us
   * - Trips that latch ``fault`` (so at most three restarts)
     - 4
     -
   * - Time in compliance that clears the trip count
     - 64
     - 32 us
   * - ``disable`` seen high that resets ``fault`` on its release
     - 16
     - 8 us

``fault`` follows the TX_FAULT of the optical-transceiver multi-source
agreements, and ``disable`` resets it as TX_DISABLE does. Hold ``disable``
high for at least 10 us and release it. ``fault`` then falls within three
clocks, the trip count is cleared, and the current returns as after any
disable. If the pin is still out of compliance, ``fault`` rises again after
four more trips. A pulse shorter than 7.5 us never resets ``fault``, and a
power cycle always does. Code 0, ``disable`` and a calibration never raise
it, and a calibration on request during a fault leaves it high with the
output off.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Behaviour
     - Limit
     - Condition
   * - ``fault`` rises after the pin leaves compliance
     - 100 us
     - nonzero code, ``disable`` low, the pin held low or the laser's supply short
   * - iout while ``fault`` is high
     - 5 uA
     - whatever the pin does, from 1 us after ``fault`` rises
   * - ``disable`` high to reset ``fault``
     - at least 10 us
     - then released
   * - iout within 1 % after the reset
     - 1 ms
     - pin in compliance, no overshoot above 1 LSB
   * - ``fault`` rises again after the reset
     - 100 us
     - pin still out of compliance
   * - Restarts while the laser's supply stays short
     - 3
     -

The figure shows the ``headroom`` bench at tt on the extracted bank, drawn by
``make plots`` on 24 Dec 2026. A 5 us dropout of the laser's supply to 0 V at
32 us trips the latch once, and the current is back within 1 % 6.7 us after
the supply is, with no fault. The supply then sags from 3.3 V to 1.9 V, where
the pin cannot stay in compliance at full scale. The current restarts three
times, each a pulse of under 0.25 us above a tenth of full scale that peaks
near 7.7 mA, and ``fault`` rises 39.6 us after the pin first fell below
0.7 V. The output stays off when the supply comes back, until the 10 us
``disable`` pulse resets the fault, and the current is back within 1 % in
2.8 us.

.. image:: fault.png
   :alt: The laser's supply, the pin, iout, fault and disable through a dropout, a sag and the reset

The logic needs ``clk`` to restart the output and to raise ``fault``. With the
clock stopped, a trip holds iout off until the clock runs again.

Each start of the current, after a trip as after calibration or ``disable``,
lifts the pin 0.5 to 0.9 V above the laser's supply for under 1 us, because
the cascode's gate rises before the current does and couples into the pin
while the laser carries no current (``headroom``, every corner).

A dip that stays above 0.6 V is not caught, and it need not be: the gate
amplifier holds the bank's drains at 0.50 V, so down to 0.7 V on the pin the
branches see no change and vgate does not move. The current still moves on
the dip's rising edge for about 10 ns, because the edge pushes current into
the cascode's gate through its gate-drain capacitance faster than the
amplifier's follower can hold it. The ``pin`` bench gives these figures (see
the datasheet). The dip misses the 1 LSB of its row.

The monitor draws 2 uA from vref_por through its divider and about 4 uA from
AVDD.
