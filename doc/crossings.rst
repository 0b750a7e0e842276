Crossings of the ranges
=======================

The four sign-off corners hold transistors, passives and supply together. The specification's ranges also
allow them to cross, so each block's shortest testbench was run once more at four crossings, with
``make crossings`` on commit e4db031. The core is extracted there, as in every whole-circuit row, and the other
blocks are schematics. No mismatch was applied.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 8 8

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ss_cold_typical_rc
     - ss
     - 1.62 V
     - -40 C
     - typical
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high
     - high

Results
-------

Each figure is the worse of the two average photocurrents (0 and 200 uA) where the testbench takes both. Every
row of the configuration that these testbenches carry is met at every crossing, except ``headroom_tia`` at the
two fast crossings (see below).

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 12

   * - Testbench and figure
     - Limit
     - ss_cold_typical_rc
     - ff_hot_low_supply
     - ss_low_rc
     - ff_high_rc
   * - ``ac`` transimpedance, dBohm
     - at least 54
     - 59.0
     - 56.3
     - 55.7
     - 62.3
   * - ``ac`` bandwidth, MHz
     - at least 700
     - 2045
     - 1817
     - 1796
     - 2316
   * - ``ac`` peaking, dB
     - at most 1
     - 0.13
     - 0.23
     - 0.31
     - 0.05
   * - ``ac`` input resistance, ohm
     - at most 50
     - 13.3
     - 18.4
     - 17.6
     - 12.9
   * - ``ac`` M1 drain-source voltage, V
     - at least 0.2
     - 0.281
     - 0.283
     - 0.303
     - 0.327
   * - ``ac`` booster load headroom, V
     - at least 0.3
     - 0.353
     - 0.671
     - 0.470
     - 0.953
   * - ``ac`` input node iin, V
     - at least 0.3
     - 0.465
     - 0.331
     - 0.422
     - 0.342
   * - ``ac`` tia, V
     - at least 0.95 at ss_cold
     - 1.059
     - 0.828
     - 0.968
     - 0.928
   * - ``ac`` converter output, V
     - at least 0.9
     - 1.352
     - 1.383
     - 1.381
     - 1.667
   * - ``ac`` output common mode, V
     - at least 1.0
     - 1.123
     - 1.180
     - 1.172
     - 1.413
   * - ``core_ac`` core bandwidth, MHz
     - at least 700
     - 2446
     - 2261
     - 2156
     - 3024
   * - ``core_ac`` gain stage phase margin, degrees
     - printed
     - 82.5
     - 89.7
     - 87.6
     - 77.2
   * - ``rgc`` booster loop phase margin, degrees
     - printed
     - 110.6
     - 105.5
     - 105.0
     - 91.8
   * - ``dcloop_ota`` gain, dB
     - at least 54
     - 73.5
     - 69.2
     - 68.0
     - 79.9
   * - ``dcloop_ota`` slew rising and falling, V/us
     - at least 2
     - 3.35, 3.26
     - 3.58, 3.41
     - 3.84, 4.14
     - 3.02, 2.36
   * - ``dcloop_ota`` source current range at 54 dB, uA
     - printed
     - 0 to 356
     - 52 to 568
     - 5 to 461
     - 2 to 543
   * - ``dcloop_loop`` cancellation phase margin, degrees
     - printed
     - 79.5
     - 82.8
     - 81.2
     - 80.1
   * - ``dcloop_loop`` cancellation crossover, kHz
     - printed
     - 1009
     - 685
     - 769
     - 987
   * - ``s2d_ac`` gain and bandwidth, MHz
     - printed
     - 1.27, 4530
     - 1.12, 3775
     - 1.11, 3760
     - 1.34, 4962
   * - ``buffer_ac`` gain and bandwidth, MHz
     - printed
     - 1.11, 6572
     - 0.99, 5905
     - 0.98, 6657
     - 1.15, 4587
   * - ``trimdac_codes`` output at codes 0 and 63, mV
     - printed
     - -41.9, 41.9
     - -46.3, 46.3
     - -35.3, 35.3
     - -69.4, 69.4
   * - ``comparator_decide`` correct decisions of four, delay in ns
     - 4 decisions
     - 4, 1.43
     - 4, 1.27
     - 4, 1.66
     - 4, 0.72

Cases found
-----------

tia below its slow-corner floor at the fast crossings
    tia sits at 0.83 V at ff_hot_low_supply and 0.93 V at ff_high_rc, below the 0.95 V that ``headroom_tia``
    sets. That row is judged at ss_cold only, because the lvt pairs of the converter and the OTA have the
    least gate drive there. With fast transistors their VGS is lower, and at both crossings the path keeps its
    transimpedance and bandwidth, the converter's outputs sit at 1.38 V and 1.67 V, and the cancellation
    loop holds tia within 0.2 mV of vref. The case is listed in ``signoff/pending`` as
    ``crossing_headroom_tia`` until the gain stage's level is set for the fast corners too.

The OTA leaves its 54 dB range in the dark at ff_hot_low_supply
    A low supply and a low pfet threshold keep the cancellation source on until its gate is within 0.45 V of
    vdd, so the OTA's range of at least 54 dB begins at 52 uA of source current there. The dark pedestal at
    this crossing is 25 uA (``ac``), so the loop regulates on less gain in the dark and ``core_ac`` finds tia
    1.6 mV below vref, against 0.07 mV at 200 uA. The output offset then moves by about 1.6 mV from dark to
    200 uA, inside the 12 mV of the offset rows. The case is not a row.

The cancellation loop crosses over near 1 MHz
    The crossover of 0.7 to 1.0 MHz in ``dcloop_loop`` is three times the plan's 300 kHz, because the
    OTA's transconductance was raised for the dark start-up. The link testbench's eye is judged after one
    unjudged PRBS7 period, and its two judged periods differ in mean by at most 0.92 mV (ff_cold).
