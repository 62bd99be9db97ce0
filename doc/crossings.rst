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

The run was make crossings on the work tree that commit 27926ac holds, in both modes, with the extracted biquad 2 and the shipped codes.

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
     - 0.6976
     - 0.3323
     - 0.7323
     - 0.3707
     - 0.6768
     - 0.3464
     - 0.7124
     - 0.3417
   * - thd
     - at most -42 dB
     - -49.66
     - -49.55
     - -49.02
     - -46.52
     - -49.45
     - -49.55
     - -49.41
     - -50.14
   * - supply_current
     - at most 2 mA
     - 1.828
     - 1.714
     - 1.757
     - 1.784
     - 1.802
     - 1.743
     - 1.842
     - 1.742
   * - function_typical
     - -0.5 to 0.5 dB
     - -0.1803
     - -0.1791
     - -0.1787
     - -0.1814
     - -0.167
     - -0.188
     - -0.1763
     - -0.1817
   * - function_corners
     - at least 35 dB
     - 47.94
     - 48.46
     - 49.2
     - 47.33
     - 47.95
     - 48.07
     - 47.63
     - 48.03
   * - cmfb_phase_margin
     - at least 55 deg
     - 75.9
     - 74.6
     - 76.3
     - 75.1
     - 75.7
     - 75.5
     - 75.5
     - 75.5
   * - replica_phase_margin
     - at least 55 deg
     - 71.7
     - 70.9
     - 71.6
     - 72
     - 71.7
     - 71.6
     - 71.6
     - 71.5
   * - tuning_phase_margin
     - at least 55 deg
     - 90.5
     - 90.5
     - 113.7
     - 88.4
     - 89.3
     - 91.7
     - 89.5
     - 91.1
   * - startup
     - at most 50 us
     - 13.6
     - 9.863
     - 35.33
     - 7.854
     - 6.556
     - 17.14
     - 10.42
     - 16.77
   * - q_biquad1
     - 0.5304 to 0.552 
     - 0.5371
     - 0.5357
     - 0.5398
     - 0.5318
     - 0.5347
     - 0.5378
     - 0.5354
     - 0.5381
   * - q_biquad2
     - 1.2805 to 1.3327 
     - 1.305
     - 1.286
     - 1.312
     - 1.276 (missed)
     - 1.285
     - 1.307
     - 1.294
     - 1.302
   * - fsel_settle
     - at most 50 us
     - 20.06
     - 7.857
     - 30.64
     - 8.823
     - 11.5
     - 14.91
     - 13.69
     - 6.36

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
     - -51.39
     - -49.71
     - -50.47
     - -45.37
     - -49.35
     - -50.96
     - -49.94
     - -51.21
   * - output_cm_fsel
     - at most 40 mV
     - 0.3348
     - 0.06501
     - 0.2489
     - 0.08975
     - 0.2819
     - 0.02212
     - 0.3434
     - 0.04524
   * - supply_current_fsel
     - at most 0.8 mA
     - 0.5762
     - 0.5301
     - 0.5427
     - 0.5481
     - 0.56
     - 0.5373
     - 0.5811
     - 0.5383
   * - function_typical_fsel
     - -0.5 to 0.5 dB
     - -0.1681
     - -0.1599
     - -0.1627
     - -0.1662
     - -0.152
     - -0.1707
     - -0.1638
     - -0.1633
   * - function_corners_fsel
     - at least 35 dB
     - 48.05
     - 48.49
     - 49.17
     - 47.32
     - 47.96
     - 48.07
     - 47.68
     - 48.05
   * - cmfb_phase_margin_fsel
     - at least 55 deg
     - 74.3
     - 70.9
     - 73.1
     - 74.1
     - 73.5
     - 73.4
     - 74.2
     - 72.1
   * - replica_phase_margin_fsel
     - at least 55 deg
     - 72.9
     - 70.4
     - 71.8
     - 72.8
     - 71.9
     - 72.4
     - 72.7
     - 71.5
   * - tuning_phase_margin_fsel
     - at least 55 deg
     - 84.1
     - 83.1
     - 93.9
     - 74.6
     - 80.2
     - 86.4
     - 80.5
     - 86.3
