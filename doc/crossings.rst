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
     - 51.2
     - 54.8
     - 50.2 at -20 C (53.6 at 85 C)
     - 54.7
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

Phase margin at ss with fast passives
-------------------------------------

The first run, with 9 pF of Cm2, gave 40.2 degrees at ss_fast_passives and -20 C (0.1 mA, 100 pF, loop broken at VOUT), with the VOUT-break crossover at 1.4 to 1.7 MHz against about 0.65 MHz at the other crossings. The break at fb kept 72.8 degrees or more. Two loop runs at ss, 1.5 V and -20 C, one with fast resistors and slow capacitors and one the other way round (a scratch configuration with those two corners, `--samples 0`), gave 41.4 degrees and 61.2 degrees, so the resistors set the case. The self-biased reference gives about a fifth more current with fast resistors (bias_startup 0.952 uA against 0.784 uA at ss_high_supply), which raises the second stage's transconductance and with it the inner crossover f_in (Regulator loop, Pole and zero estimates), up to where the output pole at 0.1 mA and 100 pF and the mirror poles take the phase. Cm2 was raised from 9 to 12 pF (two 63.2 um MIM devices), which lowers f_in by about a fifth. The phase margin row above is from `signoff sim crossings/ldo_crossings.toml loop --corner ff_low_supply,ss_high_supply,ss_fast_passives,ff_slow_passives --at temp=-20,85 --samples 0 -j 1` on the commit that set Cm2 to 12 pF. The other rows are from the first run; their benches are DC or bias-only and Cm2 does not enter them. At the sign-off corners the change costs margin where the inner loop was already slow (57.1 to 53.2 degrees worst, in a loop run at tt, ss_cold and ff_hot on the same change) and leaves the undershoot at 88.9 mV worst.
