Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second review of the plan added two cases (R2-1 and R2-2). The table keeps each finding, its fix, and the run that covers it, with what that run gave in the sign-off run on a clean clone of commit cb0f728, before the second corner (schematic leaves, biquad 2 extracted). The tables of the second corner and of the changed cell, further down, give the figures of the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - The cell sensing node B was controlled by node A's shifter and the cell sensing A by B's. With dV(X)/dVCMC near 1 at the slow corner, the two loops form a positive ring that latches or keeps under 45 degrees.
     - high
     - Node A is sensed at its own gmQ, whose control gate is on VCMC_A. Node B is sensed at gm2, whose control gate is on VCMR, the replica's control voltage, which no filter node moves (see the B-node entry of the design failures).
     - loops bench: worst node-loop margin 76.9 to 88.4 degrees at the three corners. startup bench: settled in 4.0 to 4.1 us from zero at the three corners.
   * - DR2
     - The trim formula used 5.00/fc16 - 1, but the code is linear in 1/fc. At the slow corner it ends over the limit.
     - high
     - code = 16 + round((1 - fc16/5.00 MHz)/s), then the code and both neighbours are measured and the nearest is kept.
     - unit tests on a known fc(code) law (fc16 = 4.13 MHz gives 26, 6.17 MHz gives 3, the nearest neighbour below in one case and above in the other). trim bench: fc after trim 4.97 to 5.02 MHz at the three corners.
   * - DR3
     - With C0 = 2 pF the noise is 229 uVrms at 27 C and 264 uVrms at the fast corner, over the 250 uV budget.
     - medium
     - C0 of about 2.5 pF with Gm0 near 79 uS.
     - noise bench: 243 uVrms at tt, 204 at slow, 281 at fast (the split tail of R3-1 adds its noise).
   * - DR4
     - The VP pole at a fifth of the inner loop's unity-gain frequency puts the outer crossover above the inner loop, with 23 to 34 degrees.
     - high
     - Low-gm error amplifier pair and 5 pF on VP, so the outer loop crosses near 0.75 MHz against 7 to 8 MHz for the inner loop.
     - loops bench: replica loop 69.2 to 69.8 degrees at the three corners.
   * - DR5
     - A trim step run inside the corner's header finds its code at the run's own temperature and supply, so fc_held never sees the drift.
     - medium
     - The trim step sets 27 C and 3.3 V over the header and checks the analysis temperature in the ngspice log. Only the held measurement uses the run's own conditions.
     - unit test with a stand-in simulator that records the conditions; the trim bench exits non-zero on a wrong analysis temperature.
   * - DR6
     - The master's outputs rest on parasitics alone, so its CM loop crosses over about seven times higher and keeps about 28 degrees.
     - medium
     - 2 pF of cap_cmim on each master output.
     - loops bench: master CM loop 91.8 to 93.6 degrees at the three corners.
   * - DR7
     - Node A carries three cells' output conductance. At 40 dB a cell the Q of biquad 2 falls 4 %.
     - medium
     - pMOS cascodes on every cell output. The nMOS cascode was dropped for headroom (R3-1), and the Q that the lower gain costs is taken up by the capacitor ratio (R3-5).
     - function bench: passband gain -0.19 dB at tt, alias rejection 48.2 to 48.7 dB, and the Q rows of both biquads at the three corners (see R3-5).
   * - DR8
     - The shifter's range may not cover the +0.3 to +0.7 V shift with the nMOS follower's body effect.
     - medium
     - The shift is set by the pMOS follower's current, which VP controls over a wide range. The needed shift came out smaller than planned because the control transistors sit in moderate inversion.
     - operating bench: shift at node A1 of 0.11 V (fast) to 0.39 V (slow) with VP at 2.68 V and 1.60 V, inside the error amplifier's range at 3.6 V and 3.0 V. Crossings table: 0.10 to 0.39 V with VP at 1.60 to 2.51 V.
   * - R2-1
     - Rows other than fc were judged at an unstated code. At the slow corner the shipped part runs at code 26 with less degeneration, where distortion is about 5 dB worse than at code 16.
     - medium
     - Every bench takes the code that the trim gives at its corner from one table that all decks include. The trim bench reports the difference between its code and the table as code_table_error, held to zero by the project's own row trim_code_table.
     - operating bench prints the code used (17, 27 and 4 at tt, slow and fast), and the trim bench finds the same codes, so trim_code_table reads 0 at the three corners.
   * - R2-2
     - Over half of the output node's capacitance is the ADC's 2 pF. An ADC that disconnects its sampling capacitor moves biquad 2 to 7.2 MHz with a Q of 1.89 and gives wrong samples on reconnection.
     - medium
     - The ports table and the datasheet state that each output needs a constant 2 pF, also during conversion, and that the ADC must not switch its sampling capacitor directly onto these pins.
     - A documentation fix, so no run covers it. Every bench loads each output with a fixed 2 pF of cap_cmim.

Review of the first cut
-----------------------

The first cut was read again, netlist by netlist, and run at the code table's codes with a 1 MHz tone at 0.6 Vppd. Its findings and the fixes are below. The cell that came out of repair 1 was then reviewed again, by a reviewer who had only the specification and the changed plan (R3-6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R3-1
     - THD at 1 MHz and 0.6 Vppd was -40.7 dB at slow and -39.6 dB at fast. The input pair left saturation at the fast corner under the nMOS drain cascode, and the triode devices carried the branch current, so their resistance moved with the signal.
     - high
     - No drain cascode. The tail is split in two halves, one at each source, so the triode devices carry signal current only. Cells at 120 uA. Small control devices, so the B loops no longer write the sensing cell's 2 MHz ripple onto node B (see the distortion entry of the design failures).
     - thd bench in the sign-off run of the README: -46.7, -44.4 and -48.5 dB at tt, slow and fast (extracted biquad 2). The slow corner misses the -45 dB target by 0.6 dB. noise bench: 243, 204 and 281 uVrms.
   * - R3-2
     - fc with the code held was 4.62 MHz at slow, 85 C and 3.0 V. VTUNE needed 2.82 V there, near the tuning amplifier's ceiling, and the gm loads' cascodes kept only 0.35 V.
     - medium
     - The VBPC diode is wider (1.5u/4u), so the loads and their cascodes keep about 0.6 V each at 3.0 V and both temperature ends, and the tuning mirror is 128u/4u, so VTUNE reaches 2.79 V at 3.0 V and 85 C with loop gain left.
     - trim bench: fc with the code held 4.81 to 5.09 MHz over the four points of every corner, worst at ss, 85 C and 3.0 V.
   * - R3-3
     - The gain at 1 MHz moved by +0.74 and -0.90 dB at input common modes of 1.5 and 1.7 V, because gm1's X follows its input common mode and with it the triode overdrive.
     - medium
     - The input range is stated as the range over which the gain holds within 0.1 dB, in the ports table, and held by two rows of the project's own at both ends. Since N2 (below), gm1's triode gates follow its X through tune_shift, and the range is VREF +- 50 mV.
     - input_cm bench at VREF +- 8 mV: +0.06 to +0.09 dB and -0.06 to -0.09 dB over the three corners. At +- 50 mV with tune_shift: see N2.
   * - R3-4
     - The xschem sheets were grids of devices joined by labels, written by a script and held to it by a test.
     - low
     - Every leaf is redrawn by hand as a circuit. The script, its test and its make target are gone.
     - make netlist, compared device by device with the netlists of the first cut before any size changed.
   * - R3-5
     - Biquad 1's Q was 0.563 (+4.1 %) and biquad 2's 1.3245 (+1.4 %), since the node capacitors did not count the cells' own capacitance.
     - medium
     - Node capacitors sized for the capacitance that is really there, including the cells' drains and gates, the drawn wiring of biquad 2 and, for biquad 1, the same wiring as an estimate. Without the drain cascode the cells' DC gain is near 40 dB, and the Q that this costs (about 5 % in biquad 2) is the same within 0.3 % at every corner, so the capacitor ratio takes it up.
     - function bench: Q 0.539 to 0.542 for biquad 1 (schematic) and 1.317 to 1.318 for biquad 2 (extracted). biquad bench of the drawn biquad 2: 1.317 to 1.318.
   * - R3-6
     - The cell of R3-1 changes the node that every CM loop senses, so it was reviewed again. The findings are RV-1 to RV-5.
     - medium
     - See below.
     - See below.
   * - RV-1
     - The tail mirrors (L 2u) and the IBIAS diode (L 8u, at the time) differed in length, so the tail-to-IBIAS ratio moved 2.4 % over temperature, while the control devices carried only about 1 uA at ff and -40 C. A CM loop that runs out of control current latches.
     - high
     - Every VBN mirror and the diode now have L = 4u, and the control devices carry about 5 uA.
     - operating bench: output common mode within 0.7 mV of VREF at every corner. startup bench: settled in 4.0 to 4.1 us. Crossings table: every block works at ff, -40 C and 3.6 V.
   * - RV-2
     - With small control devices the node CM error over mismatch is ΔI/gm of the control devices. The first small devices gave 63 mV in the worst of 30 samples.
     - medium
     - Loads and tails at 4x the area (48u/4u, 44u/4u), control devices 4u/4u, and the error amplifier's pair 4u/16u, so the current mismatch and the replica's offset fall.
     - operating_mismatch bench: 18.2 mV in the worst of 30 samples at tt.
   * - RV-3
     - The VP loop was estimated at about 40 degrees with a guessed error amplifier (10u/2u pair), since the slower replica node adds phase.
     - low
     - Not a fault of this design. The error amplifier's pair is 4u/16u, with far less gm than the guess.
     - loops bench: replica loop 69.2 to 69.8 degrees at every corner.
   * - RV-4
     - PSRR would suffer if the VP capacitor returned to AVSS.
     - low
     - Not a fault. The VP capacitor returns to AVDD.
     - psrr bench: 71.1 dB in the worst of 30 samples.
   * - RV-5
     - A second reviewer read the node capacitances of the plan as per-side values and found the 2 pF ADC larger than the whole output node.
     - none
     - Not a fault. The plan's capacitances are differential. Per side, the output node holds 1.4 pF of cap_cmim, the ADC's 2 pF, the wiring and the cells, about 3.7 pF.
     - function and biquad benches, Q and alias rejection.

Review of the second corner
---------------------------

The plan's section on the second corner, a static pin FSEL that moves fc from 5.00 to 1.25 MHz with the same trim code, was reviewed before it was built, by a reviewer who had the specification, the whole plan, the landed netlists and their figures. The five faults below (M1 to M5) were fixed in the plan, and the design follows it except where the fix column says otherwise. The last column gives the figures of the sign-off run on commit 31d3f15 that the README names (schematic leaves, biquad 2 extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - M1
     - FSEL = 1 with a quarter tap of the test voltage and VBN scaled by four. The tuning amplifier's offset of about 7 mV at one sigma would count four times as much in one mode, so a one-sigma part would land near 1.89 or 0.58 MHz, and the tuning loop's gain at ss, 85 C and 3.0 V would fall below 1.
     - high
     - Three more copies of the trim string, on the same TRIM bits, go in series with the first at FSEL = 1, so the test voltage and VBN stay put and the trim takes out the amplifier's offset in both modes. We select the copies with two switches in place of one shorting switch: S0 (160u/0.45u) closes copy 1 alone and S1 (40u/0.45u) closes all four, so each mode has one switch in series and S1's on-resistance is four times S0's. The common-mode tap moves to the chain's centre at FSEL = 1, so the sensing cell's current splits evenly in both modes.
     - fsel_ratio_mismatch: -2.22 to +0.95 % over the 30 samples at tt, 2 outside the limit, pending (design failures, four attempts). fc_after_trim_fsel: 1.251, 1.238 and 1.250 MHz at tt, slow and fast.
   * - M2
     - FSEL = 1 with every VBN mirror at a quarter of its current. The loads and tails stay in strong inversion, so their gm halves while Gm falls by four, and their noise power doubles (about 375 uVrms at the fast corner).
     - high
     - Loads, load cascodes and tails are four units each, three of them on switched lines, so each unit keeps its overdrive and VBN, VBP and the tuning reference stay put.
     - noise_fsel: 266, 227 and 307 uVrms at tt, slow and fast.
   * - M3
     - PD = 1 with VBN clamped to AVSS. The IBIAS pin is the VBN net, so the MCU's 10 uA still flows to AVSS.
     - high
     - Power-down is the next step and is not built yet. The plan's fix (a series switch between the pin and the internal VBN, and a pull-up on the pin) stands.
     - Not run, since power-down is not built yet.
   * - M4
     - FSEL = 1 at slow, 250 kHz, 0.6 Vppd. At a quarter of the current the input pair's 1/gm grows, so the triode unit left on runs at a lower overdrive and THD grows by about 2 dB.
     - medium
     - The unit left on is 6u wide against the switched units' 7.8u, so that VTUNE, and with it the triode device's overdrive, at FSEL = 1 stays near its value at FSEL = 0. With an rppd in each unit the plan's 6 % became 23 %, found with the thd bench at ff, -40 C and 3.6 V at FSEL = 1: -42.3 dB with equal units, -44.9 dB with the 6u unit, with VTUNE at ss, 85 C and 3.0 V rising from 2.66 to 2.74 V.
     - thd_fsel: -50.9, -51.4 and -50.1 dB at tt, slow and fast.
   * - M5
     - The unit left on differs from the four-unit mean, so the master's mode ratio is off by about 0.55 % a sigma with 1u/2u units.
     - medium
     - Each unit is a 9.1 kohm rppd (1u/35u) in series with a 7.8u/4u triode device, far more area than the plan's 2u/4u. The rppd units are separate instances, so each draws its own mismatch.
     - fsel_ratio_mismatch, as M1.

Review of the changed cell
--------------------------

The cell changed twice for this step. Each device became four units for FSEL, and each unit's degeneration became an rppd in series with a triode device, which fixed the distortion at the crossings (see the design failures). Since that moves the node X that every common-mode loop senses, a reviewer who had only the specification, the plan and the changed design reviewed it again, by hand and with short runs of one cell or the whole filter. The findings and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - RF-1
     - The mode ratio failed over mismatch: 4 fc1/fc0 - 1 was +4.7 % and -1.9 % in two of eight samples at tt. The master cell's input offset adds to the 0.2 V test voltage and changes with FSEL, because the split tails' and the loads' mismatch flows through the degeneration, and at FSEL = 1 one unit of four carries it (1.58 mV at one sigma at FSEL = 0, 3.63 mV at FSEL = 1).
     - high
     - The master has its own cell, gm_master, with the filter cell's input pair and degeneration and its loads, tails and control devices at nine times the area and the same W/L, so that offset falls by three.
     - fsel_ratio_mismatch, as M1.
   * - RF-2
     - THD at FSEL = 1 at ff, -40 C and 3.6 V was -42.3 dB, 0.3 dB inside the limit. The input pair at a quarter of its current sits deeper in weak inversion, so X rises, and VTUNE was lower than at FSEL = 0, which leaves the triode device less overdrive.
     - high
     - The unit left on is narrower, as in M4. A larger rppd share in every unit was tried as well, and it pushed VTUNE past the tuning amplifier's ceiling at ss, 85 C and 3.0 V (design failures, distortion at the crossings).
     - thd_fsel at the three corners: -50.9, -51.4 and -50.1 dB. Crossings table for ff, -40 C, 3.6 V.
   * - RF-3
     - The replica loop kept 58 degrees at FSEL = 1 (55.2 to 58.6 degrees for the replica's two loops over the corners). At a quarter of the current its inner loop crosses over at half the frequency, while the error amplifier and the VP capacitor stay the same, so the outer loop crosses at half the inner one instead of a third.
     - medium
     - The error amplifier's tail is four 2u/4u units, three of them on VBN_HI, so its gm falls with the inner loop at FSEL = 1.
     - replica_phase_margin_fsel and cmfb_phase_margin_fsel: at least 71.1 and 71.8 degrees at every corner.
   * - RF-4
     - VBPC_HI floated at FSEL = 0 at 3.0 V. Its pass switch was a lone pMOS with its body at AVDD, and VBPC (0.73 to 0.95 V there) sits under that pMOS's threshold, so three of four load cascodes ran in triode and the node drifted for over 100 us.
     - medium
     - An nMOS on FSELB in parallel makes the switch a transmission gate.
     - fsel_settle and the thd and operating benches at 3.0 V (slow corner and crossings).
   * - RF-5
     - The cell's DC gain is about 40 dB, under the 50 dB that the plan asks for.
     - medium
     - As in R3-5, the Q it costs is the same at every corner and the capacitor ratio takes it up. The Q rows hold it.
     - function bench, Q rows in both configurations: biquad 2 at 1.287 to 1.305 in the filter and in the drawn block alone.
   * - RF-6
     - Output noise at the fast corner is 276 uVrms at FSEL = 0 and 308 uVrms at FSEL = 1, over the budgets of 250 and 280 uVrms but under the 350 uVrms limit.
     - low
     - None. The limit holds with margin, and the rows hold it.
     - noise and noise_fsel: 275 and 307 uVrms at the fast corner.
   * - RF-7
     - The three switched rppd units were one m = 3 instance, which draws one unit's mismatch for the group and so overstates the ratio error by about 1.7.
     - low
     - Three separate instances.
     - fsel_ratio_mismatch, as M1.

Review of the repairs, power-down and biquad 1
----------------------------------------------

After the second corner landed, the next three steps (the circuit's repairs, power-down, and biquad 1 drawn with biquad 2 compacted) were reviewed against the landed netlists and an independent run's measurements. The reviewer read the netlists and made four short runs, and showed the faults N1 to N4 below. The last column gives the runs of this step: ``make check`` on commit 62842c0 (schematic leaves, biquad 2 extracted) and the crossings run that ``doc/crossings.rst`` names. N4 belongs to the biquad 1 step and has no run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - N1
     - The mode ratio's spread over 30 mismatch samples at tt (sigma 0.81 %) is not carried by the units left on, which give at most 0.26 %, and the ratio does not follow the samples' untrimmed fc.
     - high
     - A per-block run over the 30 samples (design failures, mode ratio over mismatch) found the master's tails and loads, the four string copies and the filter cells' own common-mode error. The master's tails went to L 24u, the string copies now pair up in parallel at FSEL = 0 so that R_T grows by exactly four, and a 53 ohm rppd in series with R_T at FSEL = 0 centres the ratio without mismatch. The filter cells' share is not fixed.
     - fsel_ratio at tt, slow and fast: +0.03, -0.11 and +0.29 %, within +-0.5 %. fsel_ratio_mismatch: -1.30 to +1.72 %, two samples outside +-1.5 %, pending with fifteen recorded attempts.
   * - N2
     - A source-follower shifter cannot carry gm1's triode gates to VTUNE plus the input common mode's share, since it tops out near 1.82 V at tt while the gates need about 2.1 V there and more at ss, 85 C, 3.0 V.
     - high
     - tune_shift, a differential difference amplifier with a pMOS output that reaches AVDD - 0.05 V, holds gm1's triode gates at VTUNE + 1.25 (V(X1) - V(XD)), and its switched line is forced to AVSS at FSEL = 1. The factor 1.25 takes in the triode devices' body effect. It came after the hot slow corner's VTUNE had come down (N3).
     - input_cm rows at +-50 mV: within 0.009 dB at FSEL = 0 and 0.011 dB at FSEL = 1 at tt, slow and fast; at +-100 mV (printed) within 0.026 dB. function_typical: -0.18 dB. tune_shift's phase margin: 87.0 to 87.8 degrees in both modes.
   * - N3
     - Raising VTUNE's ceiling cannot widen the tuning window at ss, 85 C and 3.0 V: the tuning amplifier's output mirror already stops about 0.14 V under AVDD, and code 31 there would need VTUNE near 3.5 V. A rail-to-rail output would add a pMOS gate that floats at power-down.
     - medium
     - The switched triode units went from 7.8u to 10.2u and the unit left on from 6u to 6.3u (design failures, tuning window at the hot slow corner), which lowers the VTUNE that corner needs by about 0.2 V and spends part of the cold end's THD margin. The ceiling stays. tune_shift's output pMOS must get its gate clamp with power-down.
     - tuning_headroom: 1.64 % at FSEL = 0 and 1.70 % at FSEL = 1, against 1.2 %. THD at every crossing: -44.6 dB or better at FSEL = 0 and -46.6 dB or better at FSEL = 1, at ff, -40 C and 3.6 V in both cases (crossings table on commit e0dee09), against the aim of -44 dB. pd_supply_current: power-down is the next step, not built yet.
   * - N4
     - Centring the two Q alone cannot bring the response within 0.25 dB of the ideal Butterworth: the Q errors give only part of the 0.44 dB at ff, -40 C, 3.6 V.
     - medium
     - Fit each trimmed response to Q1, Q2, the f0 ratio and the gain, and centre what dominates. Belongs to the biquad 1 step. In this step biquad 2's node A went from 36 to 37 units a side, which lifts its Q from 1.281 to 1.296 at fast, because the compact layout had taken wiring off node A.
     - Not run yet: the fit and the shape_error rows come with the biquad 1 step.
   * - N5
     - With no starting point, DC solutions can hold VT1 near AVSS, gm1 of biquad 1 off.
     - low
     - None; README and datasheet say to start from a power-up or the nodesets.
     - make nodeset's power-ups (351e4e2): VT1 within 19 mV of VTUNE.
