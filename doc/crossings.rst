Corner crossings
================

This document is written by ``python3 -m zarvel.crossings`` from the runs of ``make crossings``, and is not edited by hand.

The sign-off corners move process, supply, temperature and passives together: tt, slow (ss, 3.0 V, -40 C, rppd and cap_cmim wcs) and fast (ff, 3.6 V, 85 C, bcs). A part can sit anywhere in between, so we also run the shortest bench of each block and the distortion bench once at the crossings of those ranges, outside CI, in both modes. The benches are operating (bias, CM loops, replica and tuning at DC), loops (stability), startup, function (the whole filter's gain and alias rejection and the Q of each biquad) and thd. ``make crossings`` runs ``signoff sim`` on ``bench/crossings.toml``, which includes ``signoff/zarvel.toml`` and adds only corners, so the cells, benches, rows and the extracted biquad 2 are exactly those of CI. It is kept out of ``signoff/`` because CI runs every configuration there.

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

The run was signoff sim bench/crossings.toml operating startup function thd at the eight crossings (-j 3), on the work tree of commit e3a927f, with the extracted biquad 2. That tree differs from the design of the README's sign-off run in three ways: the master's long devices did not yet have the widths that give the filter cell's currents, so its outputs sat 130 mV under VREF (the start-up rows read no value at any crossing, because the master's common mode never came within 40 mV of VREF, see the design failures), the fast code was 7 where the trim now finds 9, which sets the crossings with bcs passives about 4 % low in fc, and the power-up was 30 us at FSEL = 0. The loops and fsel_settle benches were not run at the crossings, and the crossings were not rerun on the final design.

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
     - 0.6977
     - 0.3323
     - 0.7324
     - 0.3707
     - 0.6768
     - 0.3465
     - 0.7124
     - 0.3417
   * - thd
     - at most -42 dB
     - -49.63
     - -49.34
     - -49.1
     - -46.88
     - -49.7
     - -49.72
     - -49.4
     - -50.26
   * - supply_current
     - at most 2 mA
     - 1.823
     - 1.709
     - 1.753
     - 1.78
     - 1.798
     - 1.739
     - 1.838
     - 1.737
   * - function_typical
     - -0.5 to 0.5 dB
     - -0.1803
     - -0.1795
     - -0.1787
     - -0.1812
     - -0.1671
     - -0.1886
     - -0.1763
     - -0.1823
   * - function_corners
     - at least 35 dB
     - 47.78
     - 49.38
     - 49.42
     - 46.82
     - 47.02
     - 48.94
     - 47.67
     - 49.03
   * - q_biquad1
     - 0.5304 to 0.552 
     - 0.5372
     - 0.5348
     - 0.5396
     - 0.5323
     - 0.5356
     - 0.5371
     - 0.5354
     - 0.5372
   * - q_biquad2
     - 1.2805 to 1.3327 
     - 1.305
     - 1.283
     - 1.311
     - 1.277 (missed)
     - 1.288
     - 1.304
     - 1.294
     - 1.299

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
     - -51.4
     - -49.47
     - -50.47
     - -45.92
     - -49.8
     - -51.03
     - -49.92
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
     - 0.575
     - 0.5289
     - 0.5416
     - 0.5469
     - 0.5589
     - 0.5361
     - 0.5799
     - 0.5371
   * - function_typical_fsel
     - -0.5 to 0.5 dB
     - -0.1681
     - -0.16
     - -0.1627
     - -0.1661
     - -0.1521
     - -0.1712
     - -0.1638
     - -0.1636
   * - function_corners_fsel
     - at least 35 dB
     - 47.98
     - 49.08
     - 49.15
     - 46.69
     - 47.05
     - 48.8
     - 47.72
     - 48.86
