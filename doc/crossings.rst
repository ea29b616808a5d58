Corner crossings
================

The sign-off corners move process, supply and temperature together: ss_cold
is slow, cold, at low supply and with high resistance, and ff_hot is the
opposite. The specification's ranges also allow the crossings of those
corners, in which one block sees a slow process while its supply is high, or
the resistors sit at the other end from the transistors. Each block's
shortest bench was run once at each crossing below, outside CI. Every run
passed but the output cascode's gate loop, which needed a zero in its
compensation (design failures, "The cascode's gate loop loses its margin at
code 1 at the crossings").

The first runs were made before the pin monitor and the disable input were
added. ``calsw``, ``loop`` and ``comp``, whose blocks that change touched, and
``dropout``, the pin monitor's own bench, were then run at every crossing on
the circuit as it is now. ``top`` keeps the figures of the first runs, in
which the pin monitor and the disable input did not exist. ``ota``, ``trim``,
``latch``, ``level`` and ``por`` hold no block that changed.

Since then an amplifier drives the output cascode's gate. Its own loop,
``casc_loop``, runs at every crossing and at ss_hot in CI, as the row
``cascode_stability_crossings`` of ``signoff/aubris_crossings.toml``, and
its figures below come from ``make crossings-casc`` on the circuit as it is
now. The ``pin`` bench was run at ss_hot (slow, 85 C, AVDD 2.97 V, DVDD
1.71 V, high resistance and capacitance), the crossing at which the drains
sit highest and the bank has the least headroom. The other benches above
were not run again with the amplifier.

In every run the sense bank is the drawn layout, extracted with its strap and
contact network (``build/pex/sense_bank.spice``), wherever the bench holds it
(``loop``, ``comp``, ``dropout``, ``top``, ``pin`` and ``casc_loop``), and
every other block is its schematic. The
runs had no mismatch.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - AVDD (V)
     - DVDD (V)
     - Resistors and capacitors
   * - sf_cold
     - sf
     - -40
     - 3.63
     - 1.71
     - typical
   * - fs_hot
     - fs
     - 85
     - 2.97
     - 1.89
     - typical
   * - ff_hot_low
     - ff
     - 85
     - 2.97
     - 1.89
     - typical
   * - ss_cold_high
     - ss
     - -40
     - 3.63
     - 1.71
     - typical
   * - ss_cold_rc_low
     - ss
     - -40
     - 2.97
     - 1.71
     - low
   * - ff_hot_rc_high
     - ff
     - 85
     - 3.63
     - 1.89
     - high
   * - ss_hot
     - ss
     - 85
     - 2.97
     - 1.71
     - high (``pin`` and ``casc_loop`` only)
   * - tt, tt_rc_low, tt_rc_high
     - tt
     - 27
     - 3.3
     - 1.8
     - typical, low, high (``top`` only)

The crossings are declared in ``signoff/aubris_crossings.toml``, which CI
runs for the cascode loop's row alone. ``crossings/crossings.toml`` includes
it and adds the typical corners with low and high resistors and the other
benches.

Running the crossings
---------------------

Run every bench at every crossing with::

    make crossings

The target runs two simulations at a time, each with ``signoff sim`` on one
core, into ``build/crossings/BENCH/CORNER``. It then prints every figure of
every run with its CPU time, and the full-scale spread below
(``python3 -m aubris.crossings build/crossings``, which prints the tables of
this page with ``--rst``). A run that fails keeps its log and is marked as
failed with its exit status. The 63 runs of the first tables below took 6480
CPU seconds, of which the nine ``top`` runs took 3078. ``make crossings-casc``
runs ``casc_loop`` alone at the seven crossings, with the pin at 0.7 and
5.0 V, in 251 CPU seconds.

Rows at the crossings
---------------------

The table holds the specification's rows whose benches were run. Every one is
met at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Bench
   * - Rising reset threshold (V)
     - 2.55 to 2.85
     - 2.717
     - 2.723
     - 2.723
     - 2.717
     - 2.717
     - 2.723
     - ``por``
   * - Reset hysteresis on 0.1 V/us ramps (mV)
     - at least 50
     - 116.7
     - 120.7
     - 116.9
     - 118.6
     - 118.7
     - 116.7
     - ``por``
   * - Phase margin, worst of codes 1 and 255 (deg)
     - at least 45
     - 76.7
     - 78.1
     - 78.1
     - 76.7
     - 75.4
     - 79.1
     - ``loop``
   * - Compliance, 0.7 to 5.0 V at code 255 (%)
     - at most 1
     - 0.0031
     - 0.0019
     - 0.0022
     - 0.0030
     - 0.0033
     - 0.0021
     - ``comp``
   * - Power-up to calibrated code-128 current (us)
     - at most 30
     - 18.04
     - 18.34
     - 18.25
     - 18.11
     - 18.09
     - 18.29
     - ``top``
   * - Full-scale error against 255 x Vref / R_unit (%)
     - within 1
     - 0.093
     - 0.073
     - 0.072
     - 0.090
     - -0.126
     - 0.079
     - ``top``
   * - AVDD quiescent current (uA)
     - at most 300 at tt
     - 111.6
     - 108.6
     - 109.3
     - 110.6
     - 109.0
     - 111.2
     - ``top``
   * - Peak above code 128 after a 0.2 V pin dropout (LSB)
     - at most 1
     - 8e-7
     - -9e-6
     - 0.0003
     - 8e-7
     - 7e-6
     - 0.0002
     - ``dropout``
   * - Phase margin of the cascode's own loop, codes 1, 128 and 255, pin at 0.7 and 5.0 V (deg)
     - at least 45
     - 104.3
     - 74.6
     - 95.3
     - 95.4
     - 86.7
     - 102.8
     - ``casc_loop``

At ss_hot the cascode's loop keeps 101.2 deg.

The blocks hold their own targets at every crossing:

- ``ota``: open-loop gain 88.2 to 95.8 dB at 1.2 V output, and at least
  74.6 dB at 0.9 V (ff_hot_rc_high), against at least 74 dB. The gm is 135
  to 179 uS, and the phase margin into 14 pF 78.5 deg or more.
- ``trim``: a range of 9.69 to 10.14 mV (5 mV either way), an LSB of 0.313 to
  0.327 mV and a DNL of 0.0011 LSB or less.
- ``latch``: every decision within 2.76 ns of the clock edge.
- ``level``: both shifters hold their outputs low while ``power_good`` is low
  and while DVDD is absent (``pg_hold_ok`` 1), with delays of 1.33 ns or less.
- ``calsw``: the release injects 0.97 mV or less between ``vgate`` and
  ``vcompare``. At the two ff crossings the pair drifts apart by 6.73 and
  6.78 mV over the 1 us integration, from leakage at 85 C. The same bench
  gives 6.77 mV at ff_hot (run with ``signoff/aubris.toml``), so the
  crossings add nothing to it.
- ``por``: ``power_good`` stays low without DVDD, ``vref_por`` or bias, and
  falls and returns when ``vref_por`` or ``ibias`` drops out (every gate
  figure 1).
- ``top``: the logic finds trim code 15 at every crossing but ss_cold_rc_low,
  where it finds 16, as it does at tt_rc_low.

Note that a step down from code 128 to 0 peaks 3.0 to 3.8 LSB above the code-128
current at the fast and hot crossings (``overshoot1_128_to_0_lsb``), against
2.6 LSB at tt. No row covers that peak, which lasts a fraction of a
nanosecond, and the datasheet describes it under Code steps.

Full-scale current
------------------

The full-scale current follows the sheet resistance of res_high_po and its
temperature coefficient, while its error against the corner's own unit
resistor stays within 0.14 %. The table gives the code-255 current at 1.5 V
after calibration (bench ``top``, ``fs_ma``) against the 12.78 mA of tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale (mA)
     - Against tt (%)
     - Error against 255 x Vref / R_unit (%)
   * - tt_rc_low
     - 14.932
     - +16.84
     - -0.136
   * - tt
     - 12.780
     -
     - 0.081
   * - tt_rc_high
     - 11.235
     - -12.09
     - 0.084
   * - sf_cold
     - 13.128
     - +2.72
     - 0.093
   * - fs_hot
     - 12.393
     - -3.03
     - 0.073
   * - ff_hot_low
     - 12.297
     - -3.78
     - 0.072
   * - ss_cold_high
     - 13.229
     - +3.51
     - 0.090
   * - ss_cold_rc_low
     - 15.457
     - +20.95
     - -0.126
   * - ff_hot_rc_high
     - 10.812
     - -15.40
     - 0.079

Over all nine corners the full scale spans 10.81 to 15.46 mA, -15.4 to
+21.0 % about tt.

Every figure
------------

Each table holds every figure that a bench printed, one column a corner, with
the run's exit status and its CPU seconds (user and system, ``signoff sim``
and ngspice together). The run folder is ``build/crossings/BENCH/CORNER``.

``ota``
~~~~~~~

Run: ``signoff sim crossings/crossings.toml ota --corner NAME``. Netlists: bias, gm_ota, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``offset_mv``
     - -0.1607
     - -0.16098
     - -0.16457
     - -0.15842
     - -0.15619
     - -0.16609
   * - ``iq_ua``
     - 92.625
     - 93.849
     - 94.035
     - 92.275
     - 91.37
     - 94.95
   * - ``fold_v``
     - 0.46266
     - 0.55992
     - 0.55991
     - 0.4625
     - 0.41729
     - 0.60971
   * - ``tail_v``
     - 1.4061
     - 1.0397
     - 1.0814
     - 1.3645
     - 1.3637
     - 1.0824
   * - ``gain_db``
     - 95.822
     - 88.222
     - 88.452
     - 95.722
     - 93.501
     - 89.669
   * - ``gain_100k``
     - 20.345
     - 15.318
     - 15.401
     - 20.263
     - 19.988
     - 15.578
   * - ``gm_us``
     - 178.97
     - 134.74
     - 135.48
     - 178.24
     - 175.83
     - 137.04
   * - ``ugf_hz``
     - 2.0148e+06
     - 1.5164e+06
     - 1.5245e+06
     - 2.0063e+06
     - 1.9789e+06
     - 1.5418e+06
   * - ``ugf_mhz``
     - 2.0148
     - 1.5164
     - 1.5245
     - 2.0063
     - 1.9789
     - 1.5418
   * - ``phase_ugf``
     - -101.04
     - -101.16
     - -101.15
     - -101.03
     - -101.46
     - -100.89
   * - ``pm_deg``
     - 78.962
     - 78.842
     - 78.852
     - 78.969
     - 78.538
     - 79.114
   * - ``mirror_1k``
     - 0.48735
     - 0.52563
     - 0.52465
     - 0.48783
     - 0.48786
     - 0.52461
   * - ``mirror_pole``
     - 1.4305e+07
     - 1.0253e+07
     - 1.0286e+07
     - 1.4276e+07
     - 1.318e+07
     - 1.0831e+07
   * - ``mirror_pole_mhz``
     - 14.305
     - 10.253
     - 10.286
     - 14.276
     - 13.18
     - 10.831
   * - ``fold_3meg``
     - 3090
     - 4485.1
     - 4484
     - 3083.2
     - 3018.1
     - 4555.6
   * - ``fold_pole``
     - 8.165e+07
     - 5.71e+07
     - 5.8279e+07
     - 8.059e+07
     - 7.5637e+07
     - 6.0774e+07
   * - ``fold_pole_mhz``
     - 81.65
     - 57.1
     - 58.279
     - 80.59
     - 75.637
     - 60.774
   * - ``gain_low_db``
     - 89.22
     - 76.256
     - 76.566
     - 89.121
     - 87.814
     - 74.586
   * - ``gain_high_db``
     - 98.454
     - 90.601
     - 90.145
     - 98.357
     - 95.736
     - 94.315
   * - ``noise_1k_nv``
     - 48.332
     - 57.737
     - 57.717
     - 48.401
     - 47.471
     - 58.574
   * - ``noise_100k_nv``
     - 18.343
     - 25.693
     - 25.643
     - 18.421
     - 18.495
     - 25.592
   * - ``noise_uv``
     - 19.138
     - 27.016
     - 26.959
     - 19.216
     - 19.301
     - 26.899
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 5
     - 5
     - 5
     - 5
     - 4
     - 4

``trim``
~~~~~~~~

Run: ``signoff sim crossings/crossings.toml trim --corner NAME``. Netlists: bias, gm_ota, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``range_mv``
     - 9.9056
     - 9.9592
     - 10.018
     - 9.8285
     - 9.6885
     - 10.137
   * - ``lsb_mv``
     - 0.31954
     - 0.32126
     - 0.32317
     - 0.31705
     - 0.31253
     - 0.327
   * - ``dnl_lsb``
     - 0.0011087
     - 0.00068102
     - 0.00068681
     - 0.0011018
     - 0.0010819
     - 0.00069216
   * - ``dnl_mid_lsb``
     - -0.0005809
     - -0.00035901
     - -0.00036206
     - -0.00057711
     - -0.00056515
     - -0.00036781
   * - ``fold_shift_uv``
     - 0.0031249
     - 0.0056202
     - 0.0049874
     - 0.0032711
     - 0.0029273
     - 0.0058486
   * - ``half_mv``
     - 0.15967
     - 0.16057
     - 0.16152
     - 0.15843
     - 0.15618
     - 0.16344
   * - ``lsb_cold_mv``
     - 0.31954
     - 0.31541
     - 0.31769
     - 0.31705
     - 0.31253
     - 0.32241
   * - ``lsb_hot_mv``
     - 0.3247
     - 0.32126
     - 0.32317
     - 0.32266
     - 0.31894
     - 0.327
   * - ``tracking_pct``
     - 1.6168
     - 1.8574
     - 1.7225
     - 1.7697
     - 2.0499
     - 1.4238
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 12
     - 13
     - 12
     - 13
     - 9
     - 8

``latch``
~~~~~~~~~

Run: ``signoff sim crossings/crossings.toml latch --corner NAME``. Netlists: strongarm schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``tflip``
     - 1.5603e-05
     - 1.5604e-05
     - 1.5604e-05
     - 1.5604e-05
     - 1.5604e-05
     - 1.5604e-05
   * - ``dflip``
     - 8.2488e-05
     - 8.3384e-05
     - 8.2904e-05
     - 8.3208e-05
     - 8.3136e-05
     - 8.2944e-05
   * - ``tout_r``
     - 2.1026e-06
     - 2.1034e-06
     - 2.1029e-06
     - 2.1034e-06
     - 2.1033e-06
     - 2.103e-06
   * - ``tout_f``
     - 1.6028e-06
     - 1.6038e-06
     - 1.6031e-06
     - 1.6035e-06
     - 1.6035e-06
     - 1.6032e-06
   * - ``kmax``
     - 1.2459
     - 1.2447
     - 1.2501
     - 1.2405
     - 1.2374
     - 1.2534
   * - ``kmin``
     - 1.1497
     - 1.1504
     - 1.1447
     - 1.1553
     - 1.1585
     - 1.1412
   * - ``kdmax``
     - 0.021984
     - 0.02032
     - 0.019191
     - 0.0051644
     - 0.0040159
     - 0.0034922
   * - ``kdmin``
     - -0.0048303
     - -0.0024697
     - -0.0025323
     - -0.021091
     - -0.018353
     - -0.022905
   * - ``iavg``
     - 1.1115e-06
     - 8.8275e-07
     - 9.3936e-07
     - 1.0232e-06
     - 7.5683e-07
     - 1.2813e-06
   * - ``offset_mv``
     - -0.11751
     - -0.11662
     - -0.1171
     - -0.11679
     - -0.11686
     - -0.11706
   * - ``delay_ns``
     - 1.758
     - 2.76
     - 2.134
     - 2.534
     - 2.511
     - 2.205
   * - ``kick_mv``
     - 96.29
     - 94.291
     - 105.38
     - 85.185
     - 78.913
     - 112.25
   * - ``kick_diff_mv``
     - 21.984
     - 20.32
     - 19.191
     - 21.091
     - 18.353
     - 22.905
   * - ``iq_ua``
     - 1.1115
     - 0.88275
     - 0.93936
     - 1.0232
     - 0.75683
     - 1.2813
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 21
     - 21
     - 21
     - 22
     - 22
     - 22

``level``
~~~~~~~~~

Run: ``signoff sim crossings/crossings.toml level --corner NAME``. Netlists: branch_switch, level_down, level_up schematic; sky130_fd_sc_hd__buf_2 from the kit.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``hold_out``
     - 0.0024842
     - 0.0051301
     - 0.0051005
     - 0.0025158
     - 0.0028647
     - 0.0046732
   * - ``hold_out_b``
     - 3.6271
     - 2.9657
     - 2.965
     - 3.6278
     - 2.9674
     - 3.6254
   * - ``off_out``
     - 9.0721e-07
     - 2.4996e-06
     - 2.8858e-06
     - 8.4722e-07
     - 8.9763e-07
     - 2.2163e-06
   * - ``off_out_b``
     - 3.63
     - 2.97
     - 2.97
     - 3.63
     - 2.97
     - 3.63
   * - ``ha``
     - 1.815
     - 1.485
     - 1.485
     - 1.815
     - 1.485
     - 1.815
   * - ``hd``
     - 0.855
     - 0.945
     - 0.945
     - 0.855
     - 0.855
     - 0.945
   * - ``up_rise``
     - 3.3081e-10
     - 3.8667e-10
     - 3.528e-10
     - 3.7723e-10
     - 4.0347e-10
     - 3.2069e-10
   * - ``up_fall``
     - 9.1949e-10
     - 1.3245e-09
     - 1.1672e-09
     - 1.0694e-09
     - 1.2185e-09
     - 1.001e-09
   * - ``down_rise``
     - -2.6544e-10
     - -2.4747e-11
     - -1.5383e-10
     - -1.4488e-10
     - -1.3917e-12
     - -2.7862e-10
   * - ``down_fall``
     - 1.0251e-09
     - 6.5256e-10
     - 6.6665e-10
     - 1.0248e-09
     - 9.8656e-10
     - 7.5368e-10
   * - ``iup_high``
     - 2.5036e-11
     - 2.1324e-08
     - 3.2206e-08
     - 2.4103e-11
     - 2.0133e-11
     - 3.2376e-08
   * - ``iup_low``
     - 2.0384e-11
     - 8.1162e-11
     - 6.9181e-10
     - 1.9878e-11
     - 1.6568e-11
     - 8.4289e-10
   * - ``idown_high``
     - 3.4212e-12
     - 4.9384e-12
     - 2.3268e-11
     - 3.4303e-12
     - 3.4361e-12
     - 2.3261e-11
   * - ``idown_low``
     - 1.07e-11
     - 2.5606e-08
     - 4.4086e-08
     - 2.6487e-11
     - 2.9471e-12
     - 4.4086e-08
   * - ``pg_hold_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``up_delay_ns``
     - 0.91949
     - 1.3245
     - 1.1672
     - 1.0694
     - 1.2185
     - 1.001
   * - ``down_delay_ns``
     - 1.0251
     - 0.65256
     - 0.66665
     - 1.0248
     - 0.98656
     - 0.75368
   * - ``iq_na``
     - 0.035737
     - 46.93
     - 76.292
     - 0.05059
     - 0.023569
     - 76.462
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 19
     - 18
     - 17
     - 19
     - 19
     - 17

``calsw``
~~~~~~~~~

Run: ``signoff sim crossings/crossings.toml calsw --corner NAME``. Netlists: bias, branch_switch, cal_switch, gm_ota, strongarm schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``dbefore``
     - 2.5483e-08
     - -1.9699e-06
     - -1.6467e-05
     - 2.7232e-08
     - 2.0252e-08
     - -1.0569e-05
   * - ``dafter``
     - -3.3746e-05
     - -1.5342e-06
     - -0.00036961
     - 4.5933e-05
     - 0.00043197
     - -0.00096225
   * - ``dlater``
     - -1.4004e-05
     - -0.00057141
     - -0.0071003
     - 6.8425e-05
     - 0.00044117
     - -0.007742
   * - ``cbefore``
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
   * - ``cafter``
     - 1.1945
     - 1.1966
     - 1.196
     - 1.1951
     - 1.1966
     - 1.1946
   * - ``inject_mv``
     - -0.033772
     - 0.00043577
     - -0.35314
     - 0.045905
     - 0.43195
     - -0.95168
   * - ``inject_cm_mv``
     - -5.521
     - -3.415
     - -4.016
     - -4.936
     - -3.428
     - -5.429
   * - ``drift_mv``
     - 0.019743
     - -0.56987
     - -6.7306
     - 0.022492
     - 0.0092019
     - -6.7798
   * - ``ron_sense_ohm``
     - 160.79
     - 303.39
     - 273.93
     - 172.07
     - 198.48
     - 236.58
   * - ``ron_cc_ohm``
     - 57.361
     - 176.05
     - 137.48
     - 65.409
     - 124.1
     - 88.272
   * - ``cgate_ff``
     - 423.34
     - 447.09
     - 434.27
     - 436.88
     - 445.31
     - 426.69
   * - ``ccompare_ff``
     - 435.49
     - 436.04
     - 435.76
     - 436.34
     - 388.86
     - 486.42
   * - ``cota_ff``
     - 104.72
     - 117.94
     - 112.68
     - 110.12
     - 114.11
     - 109.2
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 11
     - 10
     - 10
     - 10
     - 13
     - 9

``por``
~~~~~~~

Run: ``signoff sim crossings/crossings.toml por --corner NAME``. Netlists: bias, por schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``trise``
     - 2.7196e-05
     - 2.7256e-05
     - 2.7256e-05
     - 2.7196e-05
     - 2.7196e-05
     - 2.7256e-05
   * - ``tfall``
     - 8.658e-05
     - 7.336e-05
     - 7.332e-05
     - 8.66e-05
     - 7.34e-05
     - 8.652e-05
   * - ``rise_v``
     - 2.7169
     - 2.7229
     - 2.7228
     - 2.717
     - 2.7169
     - 2.7229
   * - ``fall_v``
     - 2.6002
     - 2.6022
     - 2.6059
     - 2.5984
     - 2.5982
     - 2.6061
   * - ``tlow``
     - 2.4013e-05
     - 2.4013e-05
     - 2.4013e-05
     - 2.4013e-05
     - 2.4014e-05
     - 2.4012e-05
   * - ``pg_low_max``
     - 0.011667
     - 0.0089595
     - 0.0061638
     - 0.013457
     - 0.013457
     - 0.006164
   * - ``iavg``
     - 1.8911e-05
     - 1.4722e-05
     - 1.5204e-05
     - 1.8292e-05
     - 1.7631e-05
     - 1.6194e-05
   * - ``tlate_rise``
     - 5.4206e-05
     - 4.8137e-05
     - 4.7979e-05
     - 5.4353e-05
     - 4.7711e-05
     - 5.466e-05
   * - ``dvdd_th_v``
     - 1.2906
     - 1.3437
     - 1.3279
     - 1.3053
     - 1.3011
     - 1.336
   * - ``pg_late_max``
     - 0.011666
     - 0.0089694
     - 0.0036833
     - 0.013453
     - 0.013453
     - 0.0036824
   * - ``pg_nobias_max``
     - 0.011667
     - 0.0089616
     - 0.0061639
     - 0.013457
     - 0.013457
     - 0.006164
   * - ``pg_noref_max``
     - 0.011667
     - 0.0089191
     - 0.0061636
     - 0.013456
     - 0.013456
     - 0.0061637
   * - ``avdd_held``
     - 3.6282
     - 2.9685
     - 2.9685
     - 3.6282
     - 2.9683
     - 3.6284
   * - ``pg_refdrop_min``
     - -3.2193e-06
     - -4.6675e-06
     - -3.0079e-06
     - -3.867e-06
     - -2.4094e-06
     - -3.1231e-06
   * - ``pg_refdrop_back``
     - 3.6282
     - 2.9685
     - 2.9685
     - 3.6282
     - 2.9683
     - 3.6284
   * - ``pg_biasdrop_min``
     - -3.4482e-06
     - -3.1929e-06
     - -3.3366e-06
     - -4.3264e-06
     - -4.3731e-06
     - -3.5337e-06
   * - ``pg_biasdrop_back``
     - 3.6282
     - 2.9685
     - 2.9685
     - 3.6282
     - 2.9683
     - 3.6284
   * - ``hyst_mv``
     - 116.71
     - 120.73
     - 116.93
     - 118.6
     - 118.66
     - 116.72
   * - ``pg_low_mv``
     - 11.667
     - 8.9595
     - 6.1638
     - 13.457
     - 13.457
     - 6.164
   * - ``iq_ua``
     - 18.911
     - 14.722
     - 15.204
     - 18.292
     - 17.631
     - 16.195
   * - ``dvdd_gate_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``nobias_gate_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``noref_gate_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``refdrop_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``biasdrop_ok``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 13
     - 13
     - 13
     - 12
     - 14
     - 13

``loop``
~~~~~~~~

Run: ``signoff sim crossings/crossings.toml loop --corner NAME``. Netlists: sense_bank extracted; bias, branch_switch, cal_switch, gm_ota, level_down, level_up, pin_monitor, por, strongarm, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``pm1_deg``
     - 76.748
     - 78.137
     - 78.068
     - 76.711
     - 75.357
     - 79.087
   * - ``ugf1_mhz``
     - 2.4846
     - 1.6108
     - 1.6378
     - 2.4571
     - 2.595
     - 1.5454
   * - ``pm255_deg``
     - 83.109
     - 84.115
     - 84.098
     - 83.135
     - 82.739
     - 84.342
   * - ``ugf255_mhz``
     - 1.3895
     - 0.84959
     - 0.86223
     - 1.3751
     - 1.3623
     - 0.8622
   * - ``pm_deg``
     - 76.748
     - 78.137
     - 78.068
     - 76.711
     - 75.357
     - 79.087
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 13
     - 13
     - 23
     - 13
     - 13
     - 13

``comp``
~~~~~~~~

Run: ``signoff sim crossings/crossings.toml comp --corner NAME``. Netlists: sense_bank extracted; bias, branch_switch, cal_switch, gm_ota, level_down, level_up, pin_monitor, por, strongarm, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``isub_at_5v``
     - 3.7431e-06
     - 3.1912e-06
     - 3.1783e-06
     - 3.7679e-06
     - 4.3217e-06
     - 2.8528e-06
   * - ``id_at_5v``
     - 4.7958e-05
     - 4.5522e-05
     - 4.5161e-05
     - 4.8325e-05
     - 5.6689e-05
     - 3.9638e-05
   * - ``msb_isub_ua``
     - 479.12
     - 408.47
     - 406.82
     - 482.29
     - 553.18
     - 365.16
   * - ``msb_id_ma``
     - 6.1386
     - 5.8268
     - 5.7806
     - 6.1856
     - 7.2561
     - 5.0737
   * - ``code0_iout_na``
     - 1.4028
     - 7.4797
     - 31.391
     - 1.395
     - 1.395
     - 31.391
   * - ``well_pa``
     - 29.039
     - 141.07
     - 141.07
     - 29.04
     - 23.759
     - 146.35
   * - ``dev_pct``
     - 0.0031207
     - 0.001922
     - 0.0021828
     - 0.0030018
     - 0.0033277
     - 0.0020632
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 672
     - 156
     - 165
     - 383
     - 943
     - 239

``dropout``
~~~~~~~~~~~

Run: ``signoff sim crossings/crossings.toml dropout --corner NAME``. Netlists: sense_bank extracted; bias, branch_switch, cal_switch, gm_ota, level_down, level_up, pin_monitor, por, strongarm, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``i_code_ma``
     - 6.5726
     - 6.2063
     - 6.1578
     - 6.6235
     - 7.7549
     - 5.4138
   * - ``pin_low_v``
     - 0.19998
     - 0.19998
     - 0.19998
     - 0.19999
     - 0.19999
     - 0.19996
   * - ``gate_max_v``
     - 1.1406
     - 1.1998
     - 1.0871
     - 1.2506
     - 1.2676
     - 1.0699
   * - ``monitor_low``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``peak_over_lsb``
     - 7.8374e-07
     - -9.395e-06
     - 0.00027724
     - 8.2215e-07
     - 6.7008e-06
     - 0.00023181
   * - ``recover_us``
     - 0.245
     - 0.545
     - 0.455
     - 0.325
     - 0.285
     - 0.495
   * - ``final_error_pct``
     - 7.6163e-08
     - -8.2414e-06
     - 4.5615e-05
     - 3.9589e-08
     - 2.6983e-08
     - 4.5378e-05
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 42
     - 40
     - 42
     - 57
     - 52
     - 45

``top``
~~~~~~~

Run: ``signoff sim crossings/crossings.toml top --corner NAME``. Netlists: sense_bank extracted; bias, branch_switch, cal_switch, gm_ota, level_down, level_up, por, strongarm, trim_dac schematic; sky130_fd_sc_hd__buf_2 from the kit.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
     - tt
     - tt_rc_low
     - tt_rc_high
   * - ``start_us``
     - 9.5
     - 9.5
     - 9.5
     - 9.5
     - 9.5
     - 9.5
     - 9.5
     - 9.5
     - 9.5
   * - ``ready_us``
     - 18.044
     - 18.344
     - 18.254
     - 18.114
     - 18.094
     - 18.294
     - 18.194
     - 18.154
     - 18.244
   * - ``trim_code``
     - 15
     - 15
     - 15
     - 15
     - 16
     - 15
     - 15
     - 16
     - 15
   * - ``i128_ma``
     - 6.5866
     - 6.2196
     - 6.1711
     - 6.6375
     - 7.7549
     - 5.4256
     - 6.4128
     - 7.4925
     - 5.6382
   * - ``iq_ua``
     - 111.55
     - 108.58
     - 109.26
     - 110.58
     - 109.01
     - 111.17
     - 110.26
     - 112.61
     - 108.58
   * - ``fs_ma``
     - 13.128
     - 12.393
     - 12.297
     - 13.229
     - 15.457
     - 10.812
     - 12.78
     - 14.932
     - 11.235
   * - ``fs_error_pct``
     - 0.092771
     - 0.072986
     - 0.072369
     - 0.08956
     - -0.126
     - 0.079339
     - 0.081398
     - -0.13643
     - 0.0841
   * - ``peak1_128_to_0_ma``
     - 6.6001
     - 6.3949
     - 6.321
     - 6.6461
     - 7.7703
     - 5.6164
     - 6.5404
     - 7.6037
     - 5.7791
   * - ``overshoot1_128_to_0_lsb``
     - 0.27005
     - 3.5067
     - 2.9993
     - 0.1715
     - 0.30829
     - 3.8161
     - 2.5535
     - 2.2244
     - 2.8191
   * - ``peak2_0_to_128_ma``
     - 6.5866
     - 6.2196
     - 6.1711
     - 6.6375
     - 7.7549
     - 5.4256
     - 6.4128
     - 7.4924
     - 5.6382
   * - ``overshoot2_0_to_128_lsb``
     - 1.2196e-06
     - 2.5911e-07
     - 8.7839e-07
     - 1.4112e-06
     - 7.2674e-06
     - 8.5139e-07
     - 8.2412e-07
     - 3.1033e-06
     - 4.987e-07
   * - ``peak3_128_to_0_ma``
     - 6.6002
     - 6.3969
     - 6.3245
     - 6.6461
     - 7.7598
     - 5.6111
     - 6.5374
     - 7.5996
     - 5.7766
   * - ``overshoot3_128_to_0_lsb``
     - 0.27212
     - 3.5466
     - 3.0685
     - 0.17209
     - 0.097788
     - 3.7114
     - 2.4937
     - 2.1422
     - 2.7682
   * - ``peak4_0_to_255_ma``
     - 13.128
     - 12.393
     - 12.297
     - 13.229
     - 15.457
     - 10.812
     - 12.78
     - 14.932
     - 11.235
   * - ``overshoot4_0_to_255_lsb``
     - 5.2684e-07
     - 7.736e-05
     - 3.187e-05
     - 4.5633e-07
     - 2.2437e-06
     - 3.3532e-05
     - 8.2668e-07
     - 4.5428e-07
     - 1.5664e-06
   * - ``peak5_255_to_0_ma``
     - 14.443
     - 13.582
     - 13.478
     - 14.357
     - 16.311
     - 12.219
     - 13.972
     - 16.02
     - 12.511
   * - ``overshoot5_255_to_0_lsb``
     - 26.304
     - 23.777
     - 23.609
     - 22.554
     - 17.088
     - 28.155
     - 23.857
     - 21.763
     - 25.517
   * - ``peak6_0_to_1_ma``
     - 0.051469
     - 0.048607
     - 0.04826
     - 0.051867
     - 0.060601
     - 0.042433
     - 0.050111
     - 0.05855
     - 0.044057
   * - ``overshoot6_0_to_1_lsb``
     - 2.2242e-08
     - 1.7892e-08
     - 1.217e-08
     - 2.1581e-08
     - 1.2104e-07
     - 1.2706e-08
     - 1.526e-08
     - 6.2152e-08
     - 2.0575e-08
   * - ``peak7_1_to_128_ma``
     - 6.5866
     - 6.2196
     - 6.1711
     - 6.6375
     - 7.7549
     - 5.4256
     - 6.4128
     - 7.4924
     - 5.6382
   * - ``overshoot7_1_to_128_lsb``
     - 3.0398e-07
     - 1.2746e-07
     - 1.4917e-06
     - 3.1106e-07
     - 1.7194e-06
     - 1.3703e-06
     - 2.7153e-07
     - 9.4988e-07
     - 1.6603e-07
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 332
     - 321
     - 327
     - 352
     - 338
     - 339
     - 380
     - 385
     - 303

``pin``
~~~~~~~

Run: ``make crossings-pin`` (``signoff sim crossings/crossings.toml pin --corner ss_hot --at code=128,255``).
Netlists: sense_bank extracted; bias, branch_switch, cal_switch, cascode_amp, gm_ota, level_down, level_up, pin_monitor, por, strongarm, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, code 128
     - ss_hot, code 255
   * - ``static_ma``
     - 5.5014
     - 10.962
   * - ``ramp_dev_lsb``
     - 0.25337
     - 0.53219
   * - ``dip1_peak_lsb`` (to 0.7 V)
     - 0.93748
     - 1.9738
   * - ``dip2_peak_lsb`` (to 0.8 V)
     - 0.65833
     - 1.1885
   * - ``dip3_peak_lsb`` (to 1.0 V)
     - 0.41186
     - 0.70478
   * - ``pin_low_v``
     - 0.70087
     - 0.70175
   * - Exit status
     - 0
     - 0
   * - CPU s (both codes)
     - 69
     -

The ramps stay within the ``pin_ramp`` row's 1 LSB. The dip to 0.7 V at code
255 misses the ``pin_dip`` row's 1 LSB by the same mechanism as at the
sign-off corners (design failures, "The pin's dips stay above 1 LSB"). With
the follower bias that the amplifier replaced, the review of the output stage
read 4.76 LSB for the same dip at ss_hot (design review, T1).

``casc_loop``
~~~~~~~~~~~~~

Run: ``make crossings-casc`` (``signoff sim crossings/crossings.toml casc_loop --corner NAME --at pin=0.7,5.0``). Netlists: sense_bank extracted; bias, branch_switch, cal_switch, cascode_amp, gm_ota, level_down, level_up, pin_monitor, por, strongarm, trim_dac schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot
   * - ``gain1_low (pin=0.7)``
     - 0.23753
     - 18.336
     - 1.8293
     - 3.9885
     - 4.5456
     - 1.6636
     - 1.5802
   * - ``gain128_low (pin=0.7)``
     - 5.0116
     - 45.98
     - 40.284
     - 53.636
     - 56.611
     - 38.589
     - 39.76
   * - ``pm128_deg (pin=0.7)``
     - 112.38
     - 96.839
     - 97.352
     - 99.656
     - 92.824
     - 104.58
     - 103.15
   * - ``ugf128_mhz (pin=0.7)``
     - 20.358
     - 18.155
     - 17.968
     - 34.174
     - 30.034
     - 18.971
     - 17.777
   * - ``gain255_low (pin=0.7)``
     - 11.007
     - 45.154
     - 45.428
     - 63.726
     - 66.153
     - 44.524
     - 46.752
   * - ``pm255_deg (pin=0.7)``
     - 104.32
     - 94.974
     - 95.348
     - 99.24
     - 91.408
     - 102.83
     - 101.22
   * - ``ugf255_mhz (pin=0.7)``
     - 23.226
     - 15.339
     - 15.501
     - 29.419
     - 26.288
     - 16.279
     - 15.184
   * - ``pm_deg (pin=0.7)``
     - 104.32
     - 74.606
     - 95.348
     - 95.398
     - 86.68
     - 102.83
     - 101.22
   * - ``vref_por_error_deg (pin=0.7)``
     - -17.192
     - 18.502
     - 18.365
     - -29.206
     - -7.542
     - 21.639
     - 17.207
   * - ``probe_error_deg (pin=0.7)``
     - -8.507e-05
     - -4.5238e-05
     - -4.9196e-05
     - -0.00018264
     - -0.00018771
     - -4.1275e-05
     - -4.8831e-05
   * - ``gain1_low (pin=5.0)``
     - 0.027858
     - 4.3981
     - 0.55678
     - 1.1125
     - 1.2254
     - 0.50911
     - 0.53393
   * - ``gain128_low (pin=5.0)``
     - 1.2759
     - 43.838
     - 20.093
     - 27.578
     - 30.914
     - 17.753
     - 19.438
   * - ``pm128_deg (pin=5.0)``
     - 150.49
     - 106.1
     - 107.35
     - 108.59
     - 103.43
     - 114.36
     - 112.77
   * - ``ugf128_mhz (pin=5.0)``
     - 6.2725
     - 22.727
     - 20.565
     - 42.693
     - 35.65
     - 21.657
     - 20.378
   * - ``gain255_low (pin=5.0)``
     - 2.1713
     - 46.806
     - 31.739
     - 40.663
     - 44.755
     - 28.966
     - 31.878
   * - ``pm255_deg (pin=5.0)``
     - 131.99
     - 105.92
     - 106.33
     - 108.13
     - 102.83
     - 113.22
     - 111.94
   * - ``ugf255_mhz (pin=5.0)``
     - 12.843
     - 21.49
     - 20.625
     - 41.814
     - 34.905
     - 22.161
     - 20.688
   * - ``pm_deg (pin=5.0)``
     - 131.99
     - 89.951
     - 106.33
     - 108.13
     - 102.83
     - 113.22
     - 111.94
   * - ``vref_por_error_deg (pin=5.0)``
     - 25.186
     - -14.885
     - -10.405
     - -50.319
     - -30.026
     - -35.219
     - -23.828
   * - ``probe_error_deg (pin=5.0)``
     - -0.0001072
     - -6.5435e-05
     - -4.4658e-05
     - -0.00059104
     - -0.00051184
     - -5.2363e-05
     - -5.4253e-05
   * - ``pm1_deg (pin=0.7)``
     -
     - 74.606
     - 117.64
     - 95.398
     - 86.68
     - 125.1
     - 125.82
   * - ``ugf1_mhz (pin=0.7)``
     -
     - 14.857
     - 7.5678
     - 17.855
     - 20.258
     - 6.1129
     - 5.6517
   * - ``pm1_deg (pin=5.0)``
     -
     - 89.951
     -
     - 153.88
     - 141.99
     -
     -
   * - ``ugf1_mhz (pin=5.0)``
     -
     - 12.363
     -
     - 4.1977
     - 6.9444
     -
     -
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU s
     - 20
     - 80
     - 22
     - 20
     - 44
     - 43
     - 21

A code whose loop gain stays below 1 at every frequency prints its gain and no
margin. ``vref_por_error_deg`` is the error of a margin read from the drive of
``vref_por`` alone, which the bench takes out with a second run.
