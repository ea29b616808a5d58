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

Output dropout
--------------

``pin_monitor`` compares iout with half of vref_por (0.6 V), below the
0.7 V at which the specification starts its compliance range. While the pin
is lower, the branches have left saturation and the loop would wind vgate up
towards AVDD, then overshoot when the pin recovers. The monitor holds the
clamp instead, so a laser whose supply dips sees no current while the pin is
low and a clean return from zero afterwards. The monitor does not act during
calibration, because the trial phases hold vgate at vref_por.

A dip that stays above 0.6 V is not caught, and it need not be: the gate
amplifier holds the bank's drains at 0.50 V, so down to 0.7 V on the pin the
branches see no change and vgate does not move. The current still moves on
the dip's rising edge for about 10 ns, because the edge pushes current into
the cascode's gate through its gate-drain capacitance faster than the
amplifier's follower can hold it. The ``pin`` bench gives these figures (see
the datasheet); the dip misses the 1 LSB of its row. An earlier account here
put a 15.9 LSB overshoot down to the triode region at 0.65 V. The design
review showed that dips to 0.7 to 1.25 V overshoot almost as much, so the
edges, not the depth, were the cause.

The monitor draws 2 uA from vref_por through its divider and about 4 uA from
AVDD.
