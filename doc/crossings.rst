Corner crossings
================

The sign-off corners move process, supply, temperature and passives together: tt, slow (ss, 3.0 V, -40 C, rppd and cap_cmim wcs) and fast (ff, 3.6 V, 85 C, bcs). A part can sit anywhere in between, so we also run the shortest bench of each block once at the crossings of those ranges, outside CI. The benches are operating (bias, CM loops, replica and tuning at DC), loops (stability), startup, and function (the whole filter with its tones and the Q of each biquad). Every figure below comes from the schematic, with xschem leaf cells and estimated wire loads. Nothing here is extracted.

Running them
------------

``make crossings`` runs ``signoff sim`` on ``bench/crossings.toml`` with the four benches at the six crossings below. That configuration includes ``signoff/zarvel.toml`` and adds only corners, so the cells, benches and rows are exactly those of CI. It is kept out of ``signoff/`` because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - AVDD
     - Temperature
     - rppd and cap_cmim
     - Trim code
   * - slow (slow and cold)
     - ss
     - 3.0 V
     - -40 C
     - wcs
     - 25
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1
   * - slow_hot_low
     - ss
     - 3.0 V
     - 85 C
     - wcs
     - 25
   * - fast_cold_high
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - 1
   * - slow_mos_fast_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs
     - 1
   * - fast_mos_slow_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs
     - 25

Slow and cold is the slow corner of the specification itself, so the configuration reuses it.

Trim code
---------

Every bench runs at the code of ``bench/trim_codes.inc``, which is picked from the capacitor corner. At the two passive crossings that gives code 1 with ss MOS and bcs passives, and code 25 with ff MOS and wcs passives. To see what a trimmed part would carry there, we ran the production trim at 27 C and 3.3 V for the three process corners (the command of ``make trim``) and for both passive crossings. The crossings were run through the trim bench's own steps from a short script with their own model header, because ``make trim`` ties the passives to the MOS corner.

.. list-table::
   :header-rows: 1

   * - MOS and passives
     - Code from the trim
     - fc at that code
     - Code in the table
   * - tt, typ
     - 17
     - 4.96 MHz
     - 15
   * - ss, wcs
     - 27
     - 5.00 MHz
     - 25
   * - ff, bcs
     - 4
     - 5.00 MHz
     - 1
   * - ss, bcs
     - 4
     - 4.98 MHz
     - 1
   * - ff, wcs
     - 27
     - 5.02 MHz
     - 25

The code follows the passives alone. The MOS corner does not move it, because the tuning loop locks the cells to the rppd reference. Picking the code from the capacitor corner is therefore what a trimmed part does, also when passives and transistors disagree. These runs were made before the table was brought up to date. It then held 15, 25 and 1, two or three codes below what the trim finds, so each run here has its corner 3 to 4 % low (f0 of the biquads near 4.8 MHz instead of 5.0 MHz). The table now holds 17, 27 and 4, and the sign-off runs hold it to the trim.

Results
-------

The run was ``signoff sim bench/crossings.toml operating loops startup function`` at the six crossings with ``-j 2``, on a clean clone of commit 9c6407e together with the benches and rows that came with this table. It took 27 minutes on two cores. Start-up is the worse of the 1 us and 100 us supply ramps. With the 100 us ramp every node is already inside its band when the ramp ends, so the 1 us ramp sets the figure everywhere. The AVDD current row of the specification holds at typical only, and is listed here for reference.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Figure
     - Limit
     - slow
     - fast_hot_low
     - slow_hot_low
     - fast_cold_high
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - output common mode from VREF (mV)
     - at most 40
     - 0.70
     - 0.32
     - 0.73
     - 0.37
     - 0.68
     - 0.34
   * - AVDD current (mA)
     - at most 2 at tt
     - 1.82
     - 1.70
     - 1.75
     - 1.78
     - 1.79
     - 1.73
   * - VP (V)
     -
     - 1.60
     - 2.10
     - 1.77
     - 2.51
     - 1.98
     - 2.31
   * - VTUNE (V)
     -
     - 2.23
     - 2.38
     - 2.80
     - 2.04
     - 2.28
     - 2.36
   * - level shift of node A1 (V)
     -
     - 0.39
     - 0.10
     - 0.29
     - 0.21
     - 0.35
     - 0.15
   * - phase margin, node CM loops, worst (deg)
     - at least 55
     - 77.0
     - 88.4
     - 77.2
     - 88.5
     - 77.2
     - 76.8
   * - phase margin, replica loop (deg)
     - at least 55
     - 69.8
     - 68.6
     - 70.0
     - 69.6
     - 69.5
     - 69.7
   * - phase margin, tuning loop (deg)
     - at least 55
     - 88.5
     - 89.3
     - 99.1
     - 86.8
     - 88.3
     - 89.0
   * - tuning loop gain at low frequency
     -
     - 130
     - 55
     - 5.8
     - 269
     - 142
     - 93
   * - start-up to settled (us)
     - at most 50
     - 3.99
     - 4.16
     - 8.72
     - 4.59
     - 4.44
     - 4.11
   * - gain of a 1 MHz tone (dB)
     - -0.5 to 0.5
     - -0.19
     - -0.19
     - -0.19
     - -0.18
     - -0.18
     - -0.20
   * - 20 MHz tone below a 1 MHz tone (dB)
     - at least 35
     - 49.7
     - 50.2
     - 50.7
     - 49.3
     - 49.8
     - 49.6
   * - Q of biquad 1
     - 0.5304 to 0.5520
     - 0.5390
     - 0.5430
     - 0.5411
     - 0.5406
     - 0.5419
     - 0.5396
   * - Q of biquad 2
     - 1.2805 to 1.3327
     - 1.3042
     - 1.3028
     - 1.3090
     - 1.2977
     - 1.3023
     - 1.3051
   * - f0 of biquad 1 (MHz)
     -
     - 4.82
     - 4.72
     - 4.67
     - 4.86
     - 4.79
     - 4.82
   * - f0 of biquad 2 (MHz)
     -
     - 4.81
     - 4.74
     - 4.67
     - 4.87
     - 4.80
     - 4.82

Every block works at every crossing, and every row that these benches carry is met. Two cases are close to an edge.

At ss, 85 C and 3.0 V the tuning loop is near the end of its range. VTUNE sits at 2.80 V on a 3.0 V supply, and the loop's gain at low frequency falls to 5.8, against 55 to 269 at the other crossings. Its phase margin of 99 degrees is met only because so little gain is left, and f0 of both biquads drops to 4.67 MHz. This is the point where fc with the code held is judged at the slow corner, so the trim bench's row covers it, but that row does not show the loop's gain.

The replica loop has 68.6 to 70.0 degrees at every crossing, lower than the node loops and the tuning loop, and still more than 13 degrees clear of its limit.
