Corner crossings
================

This document is written by ``python3 -m zarvel.crossings`` from the runs of ``make crossings``, and is not edited by hand.

The sign-off corners move process, supply, temperature and passives together: tt, slow (ss, 3.0 V, -40 C, rppd and cap_cmim wcs) and fast (ff, 3.6 V, 85 C, bcs). A part can sit anywhere in between, so we also run the shortest bench of each block and the distortion bench once at the crossings of those ranges, outside CI, in both modes. The benches are operating (bias, CM loops, replica and tuning at DC), loops (stability), startup, fsel_settle (settling after FSEL changes), function (the whole filter's gain and alias rejection and the Q of each biquad) and thd. ``make crossings`` runs ``signoff sim`` on ``bench/crossings.toml``, which includes ``signoff/zarvel.toml`` and adds only corners (each with its own point in the benches' nodesets), so the cells, benches, rows and the extracted biquad 2 are exactly those of CI. It is kept out of ``signoff/`` because CI runs every configuration there.

Every bench runs at the code of ``bench/trim_codes.inc``, which is picked from the capacitor corner, as a trimmed part's code follows its passives. The crossings with typical passives run at the tt code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - AVDD
     - Temperature
     - rppd and cap_cmim
   * - slow
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - slow_hot_low
     - ss
     - 3.0 V
     - 85 C
     - wcs
   * - fast_cold_high
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs
   * - sf_cold_low
     - sf
     - 3.0 V
     - -40 C
     - typ
   * - fs_hot_high
     - fs
     - 3.6 V
     - 85 C
     - typ

Results
-------

The run was make crossings on commit e0dee09.

A figure outside its row's limit is marked missed. Stretch rows are left out, and the AVDD current row of the specification holds at typical only, so it is listed here for reference.

5 MHz mode (FSEL = 0)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - fast_hot_low
     - slow_hot_low
     - fast_cold_high
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - sf_cold_low
     - fs_hot_high
   * - output_cm
     - at most 40 mV
     - 0.6975
     - 0.3323
     - 0.7325
     - 0.3707
     - 0.6768
     - 0.3464
     - 0.7124
     - 0.3417
   * - thd
     - at most -42 dB
     - -49.7
     - -48.75
     - -49.08
     - -44.58
     - -48.43
     - -49.62
     - -48.68
     - -50.16
   * - supply_current
     - at most 2 mA
     - 1.84
     - 1.726
     - 1.77
     - 1.797
     - 1.815
     - 1.756
     - 1.855
     - 1.754
   * - function_typical
     - -0.5 to 0.5 dB
     - -0.1822
     - -0.1845
     - -0.1806
     - -0.1866
     - -0.1715
     - -0.1901
     - -0.1795
     - -0.1855
   * - function_corners
     - at least 35 dB
     - 48.05
     - 48.28
     - 49.11
     - 47.14
     - 47.78
     - 48.02
     - 48.17
     - 48.46
   * - cmfb_phase_margin
     - at least 55 deg
     - 75
     - 73.6
     - 75.6
     - 74
     - 74.8
     - 74.7
     - 74.6
     - 74.6
   * - replica_phase_margin
     - at least 55 deg
     - 73.6
     - 72.7
     - 73.7
     - 73.8
     - 73.7
     - 73.5
     - 73.6
     - 73.4
   * - tuning_phase_margin
     - at least 55 deg
     - 90.2
     - 90.3
     - 94.3
     - 88.7
     - 89.3
     - 91.2
     - 89.4
     - 90.7
   * - startup
     - at most 50 us
     - 14.33
     - 10.6
     - 35.63
     - 9.234
     - 7.648
     - 17.64
     - 7.622
     - 15.29
   * - q_biquad1
     - 0.5304 to 0.552 
     - 0.5365
     - 0.5341
     - 0.5395
     - 0.5299 (missed)
     - 0.5332
     - 0.5373
     - 0.5338
     - 0.5367
   * - q_biquad2
     - 1.2805 to 1.3327 
     - 1.319
     - 1.296
     - 1.327
     - 1.283
     - 1.294
     - 1.321
     - 1.304
     - 1.313
   * - shift_phase_margin
     - at least 55 deg
     - 87.7
     - 87
     - 87.6
     - 87.1
     - 87.2
     - 87.5
     - 87.5
     - 87.3
   * - fsel_settle
     - at most 50 us
     - 10.8
     - 8.864
     - 31.86
     - 9.93
     - 11.15
     - 8.319
     - 10.58
     - 8.232

1.25 MHz mode (FSEL = 1)
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - fast_hot_low
     - slow_hot_low
     - fast_cold_high
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - sf_cold_low
     - fs_hot_high
   * - thd_fsel
     - at most -42 dB
     - -51.33
     - -49.92
     - -50.41
     - -46.58
     - -49.74
     - -50.86
     - -50.01
     - -51.14
   * - output_cm_fsel
     - at most 40 mV
     - 0.3348
     - 0.06501
     - 0.2489
     - 0.08975
     - 0.2819
     - 0.02212
     - 0.3434
     - 0.04522
   * - supply_current_fsel
     - at most 0.8 mA
     - 0.5887
     - 0.5426
     - 0.5552
     - 0.5607
     - 0.5725
     - 0.5499
     - 0.5935
     - 0.551
   * - function_typical_fsel
     - -0.5 to 0.5 dB
     - -0.1705
     - -0.165
     - -0.165
     - -0.1712
     - -0.1569
     - -0.173
     - -0.1676
     - -0.1671
   * - function_corners_fsel
     - at least 35 dB
     - 47.86
     - 48.21
     - 48.96
     - 47.03
     - 47.67
     - 47.88
     - 48.04
     - 48.4
   * - startup_fsel
     - at most 50 us
     - 11.1
     - 9.807
     - 12.01
     - 8.324
     - 9.234
     - 10.95
     - 9.976
     - 10.21
   * - cmfb_phase_margin_fsel
     - at least 55 deg
     - 74.4
     - 71.1
     - 73.3
     - 74.3
     - 73.7
     - 73.6
     - 74.3
     - 72.3
   * - replica_phase_margin_fsel
     - at least 55 deg
     - 72.8
     - 70.4
     - 71.7
     - 72.8
     - 71.9
     - 72.3
     - 72.7
     - 71.4
   * - tuning_phase_margin_fsel
     - at least 55 deg
     - 84.6
     - 83.5
     - 92.3
     - 75.7
     - 80.9
     - 86.6
     - 80.7
     - 86
   * - shift_phase_margin_fsel
     - at least 55 deg
     - 87.8
     - 87.2
     - 87.6
     - 87.4
     - 87.4
     - 87.6
     - 87.7
     - 87.4
