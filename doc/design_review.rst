Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second review of the plan added two cases (R2-1 and R2-2). The table keeps each finding, its fix, and the run that covers it, with what that run gave on the schematic in the sign-off run named in the README.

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
     - loops bench: worst node-loop margin 86 to 87 degrees at all three corners. startup bench: settled in 3.4 to 4.1 us from zero at all three corners.
   * - DR2
     - The trim formula used 5.00/fc16 - 1, but the code is linear in 1/fc. At the slow corner it ends over the limit.
     - high
     - code = 16 + round((1 - fc16/5.00 MHz)/s), then the code and both neighbours are measured and the nearest is kept.
     - unit tests on a known fc(code) law (fc16 = 4.13 MHz gives 26, 6.17 MHz gives 3, the nearest neighbour below in one case and above in the other). trim bench: fc after trim 4.96 to 5.00 MHz at all three corners.
   * - DR3
     - With C0 = 2 pF the noise is 229 uVrms at 27 C and 264 uVrms at the fast corner, over the 250 uV budget.
     - medium
     - C0 of about 2.5 pF with Gm0 near 79 uS.
     - noise bench: 210 uVrms at tt, 178 at slow, 243 at fast.
   * - DR4
     - The VP pole at a fifth of the inner loop's unity-gain frequency puts the outer crossover above the inner loop, with 23 to 34 degrees.
     - high
     - Low-gm error amplifier pair and 5 pF on VP, so the outer loop crosses near 0.75 MHz against 7 to 8 MHz for the inner loop.
     - loops bench: replica_pm_deg 81 to 82 at all three corners.
   * - DR5
     - A trim step run inside the corner's header finds its code at the run's own temperature and supply, so fc_held never sees the drift.
     - medium
     - The trim step sets 27 C and 3.3 V over the header and checks the analysis temperature in the ngspice log. Only the held measurement uses the run's own conditions.
     - unit test with a stand-in simulator that records the conditions; the trim bench exits non-zero on a wrong analysis temperature.
   * - DR6
     - The master's outputs rest on parasitics alone, so its CM loop crosses over about seven times higher and keeps about 28 degrees.
     - medium
     - 2 pF of cap_cmim on each master output.
     - loops bench: master CM loop 101 to 106 degrees at all three corners.
   * - DR7
     - Node A carries three cells' output conductance. At 40 dB a cell the Q of biquad 2 falls 4 %.
     - medium
     - nMOS and pMOS cascodes on every cell output.
     - function bench: passband gain within 0.03 dB and alias rejection 49.4 to 49.5 dB at all three corners. The Q row of the drawn biquad is not built yet.
   * - DR8
     - The shifter's range may not cover the +0.3 to +0.7 V shift with the nMOS follower's body effect.
     - medium
     - The shift is set by the pMOS follower's current, which VP controls over a wide range. The needed shift came out smaller than planned because the control transistors sit in moderate inversion.
     - operating bench: shift at node A1 of 0.15 V (fast) to 0.40 V (slow) with VP at 2.69 V and 1.62 V, inside the error amplifier's range at 3.6 V and 3.0 V.
   * - R2-1
     - Rows other than fc were judged at an unstated code. At the slow corner the shipped part runs at code 26 with less degeneration, where distortion is about 5 dB worse than at code 16.
     - medium
     - Every bench takes the code that the trim gives at its corner from one table that all decks include. The trim bench reports the difference between its code and the table as code_table_error, held to zero by the project's own row trim_code_table.
     - operating bench prints the code used (15, 25 and 1 at tt, slow and fast), and the trim bench finds the same codes, so trim_code_table reads 0 at all three corners.
   * - R2-2
     - Over half of the output node's capacitance is the ADC's 2 pF. An ADC that disconnects its sampling capacitor moves biquad 2 to 7.2 MHz with a Q of 1.89 and gives wrong samples on reconnection.
     - medium
     - The ports table and the datasheet state that each output needs a constant 2 pF, also during conversion, and that the ADC must not switch its sampling capacitor directly onto these pins.
     - A documentation fix, so no run covers it. Every bench loads each output with a fixed 2 pF of cap_cmim.
