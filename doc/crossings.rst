Crossings of the ranges
=======================

The sign-off run visits typical, slow process at 1.5 V and -20 C with slow passives, and fast process at 2.0 V and 85 C with fast passives. The corners below cross those ranges. Each was run at -20 and 85 C with the shortest bench of each block: dc (pass device, divider and loop gain), trim_dac (trim DAC), startup (bias) and loop (stability). The command is the one of `make crossings` (crossings/ldo_crossings.toml) with `-j 2`, run once on the commit that added this section, with the core extracted and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN (V)
     - DVDD (V)
     - Passives
   * - ff_low_supply
     - ff
     - 1.5
     - 1.32
     - fast (bcs)
   * - ss_high_supply
     - ss
     - 2.0
     - 1.08
     - slow (wcs)
   * - ss_fast_passives
     - ss
     - 1.5
     - 1.08
     - fast (bcs)
   * - ff_slow_passives
     - ff
     - 2.0
     - 1.32
     - slow (wcs)

Results
-------

Each figure is the worst of the two temperatures unless a temperature is named. The dc bench runs at the corner's supply and at the supplies its rows name (1.5 V for dropout, 1.5 and 2.0 V for regulation).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_low_supply
     - ss_high_supply
     - ss_fast_passives
     - ff_slow_passives
   * - phase_margin (deg)
     - at least 45
     - 55.2
     - 57.3
     - 40.2 at -20 C, missed (57.7 at 85 C)
     - 57.5
   * - dropout (mV)
     - at most 12
     - 1.10
     - 1.07
     - 1.16
     - 1.02
   * - regulation (mV)
     - at most 12
     - 1.10
     - 1.07
     - 1.16
     - 1.02
   * - trim_range (mV)
     - at least 15
     - 17.5
     - 17.7
     - 18.3
     - 16.9
   * - trim_lsb at 85 C (mV)
     - at most 0.8
     - 0.731
     - 0.731
     - 0.765
     - 0.699
   * - divider_current (uA)
     - at least 4
     - 7.37
     - 6.03
     - 7.37
     - 6.03
   * - bias_startup (uA)
     - at least 0.5
     - 0.956
     - 0.784
     - 0.952
     - 0.787
   * - bias_start_time (us)
     - at most 10
     - 0.50
     - 0.34
     - 0.76
     - 0.23

The half step lies between 0.45 and 0.47 LSB at every crossing, and the 31-to-32 step between 1.12 and 1.24 LSB.

Open case
---------

At ss_fast_passives and -20 C the loop broken at VOUT crosses unity at 1.4 to 1.7 MHz, against about 0.65 MHz at the other crossings, and the margin at 0.1 mA with 100 pF is 40.2 degrees (58.9 degrees with no load capacitance). The break at fb keeps 72.8 degrees or more. The cause has not been found yet, and the case is listed in signoff/pending. The slow corner of the sign-off run (slow passives, 1.5 V, -20 C) shows the same trend to a smaller degree, with its crossover at about 1.1 MHz.
