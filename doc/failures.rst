Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that is now in the design. Figures come from the schematic, in the runs named.

Master common-mode lock-up
--------------------------

The first master settled with its outputs near 2.8 V and VTUNE near 1.8 V. The master's sensing cell had its triode devices in saturation, so its X stopped following the common mode and sat at the value that balances the tails. The tuning amplifier compared M+ with P and N with M- in its two pairs, and with the master common mode 1.2 V above the test voltage each pair was fully switched, so the amplifier lost control of VTUNE and could not pull the triode devices back into triode.

The tuning amplifier now compares M+ with M- in one pair and P with N in the other, so each pair sees a small differential signal at any common mode. The triode devices were made narrower (4u/2u) so that their overdrive is near 1 V at the working VTUNE and X follows the common mode over about 0.4 V. A hand-run operating point of the master alone then settled at 1.60 V common mode.

Common-mode error of the B nodes
--------------------------------

With gm2's control gate on VBN, the outputs sat 28 mV below VREF and the A nodes 40 mV above it at typical. The tail mirror runs at VDS of about 0.45 V while the bias diode sits at 0.75 V, so the tails carry about 6 % less than the loads. The controlled cells absorb that, but gm2's fixed tail does not, so gm2's X, and with it node B, settles away from the replica's point.

gm2's control gate now takes VCMR, the control voltage of the replica loop. Its tail then carries the balanced current of the replica cells at every corner, and its X follows node B exactly as the replica's sensing cell follows VREF. No sensing X depends on another node's control voltage, so the positive ring of the first plan stays broken. The error fell to under 1.3 mV at all three corners (operating bench).

VP loop margin
--------------

The first VP loop crossed over at 4.1 MHz with 45 degrees of margin, well above a third of the replica inner loop's 7.2 MHz. The error amplifier's pair (10u/2u) had too much gm for the 2.4 pF on VP.

The pair is now 2u/8u and the VP capacitor 5 pF. The loops bench gives 81 to 83 degrees with the crossover near 0.75 MHz at all three corners.

Tuning loop gain and range
--------------------------

The first tuning amplifier, a five-transistor stage per pair with a plain mirror, gave a low-frequency loop gain of 13.5, which leaves Gm R_T about 7 % short of 1 and lets that error drift with temperature. Cascodes on both sides raised the gain to about 50, but the pMOS cascode on VBPC capped VTUNE near 2.5 V at AVDD of 3.0 V. At 85 C and 3.0 V the loop ran out of range, V_M settled 5 % below the test voltage, and fc held at 4.54 MHz at typical (trim bench, first run).

The amplifier now keeps its nMOS cascodes on VCASN and has a plain, wide and long pMOS mirror (64u/8u), so VTUNE reaches about 2.8 V at 3.0 V. The follower of the tuning reference and the error amplifier's mirror were widened for the same reason, since the ladder middle had dropped 39 mV below VREF at 85 C and 3.0 V. The loops bench now gives a low-frequency loop gain of 87 to 154 with 87 to 89 degrees of margin.

The same limit then showed at the slow corner, 85 C and 3.0 V, where the cells need VTUNE near 2.9 V, and fc held at 4.52 MHz (signoff run before the mirror change). With the wider mirror it holds at 4.62 MHz there (trim bench, slow corner at 85 C and 3.0 V), inside the 4.60 MHz limit with little margin. Wider triode devices (5u/2u) would lower the VTUNE needed to about 2.6 V, but they cost about 2 dB of THD at every corner (thd bench, -40.9 dB at typical), so they were not kept.

Distortion
----------

THD at 1 MHz and 0.6 Vppd is -42.7 dB at typical but -40.7 dB at slow and -39.6 dB at fast (thd bench in the sign-off run of the README), so the row stays open. A DC sweep of one cell at 0.3 V differential peak gives HD3 of -46 dB, so the plan's figure of -55 dB for a cell is not reached.

A transient with every internal node saved (typical, code 15) shows where it comes from. The output of biquad 1 carries -48.5 dB and the output -42.7 dB, so both biquads contribute. In each biquad gm1 and gm2 both see the full signal, and their distortion currents only partly cancel at node A because node B lags the input. gm2's X also carries a 1.1 mV second harmonic into VCMC_B, but 20 pF added on VCMC_B (an experiment, not kept) moved the THD by under 1 dB, so that path is not the main one. The next thing to try is the common-mode ripple of the nodes, which moves X of every cell that reads the node and with it the overdrive of its triode devices.

Attempts, each at typical:

1. Input pair from 20u to 60u, triode from 5u to 4u: cell HD3 from -44 to -46 dB, filter from -41.7 to -42.0 dB at code 16.
2. Cell current raised 1.5 times, with half-scale master and replica cells to stay under 2 mA: cell HD3 -52 dB, but the filter gave -41.1 dB, so this was not kept.

Operating point
---------------

Newton, gmin stepping and source stepping all fail on the whole filter, which has several high-gain loops in one operating point. ngspice's transient fallback then finds it, but it failed in the distortion bench and in some mismatch samples. Every bench that needs an operating point now sets ``optran 0 0 0 10n 20u 0``, which replaces the stepping by a 20 us power-up from zero at full supply. The supply source of the benches holds its full value at time zero except in the power-up benches, because the fallback takes the time-zero value of a ramped source, which first gave a noise figure of 1.3 uVrms from an unpowered filter.
