Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that is now in the design. Figures come from the schematic, in the runs named.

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

The pair is now 2u/8u (4u/16u since the mismatch fix below, at the same W/L) and the VP capacitor 5 pF. The loops bench gives 81 to 83 degrees with the crossover near 0.75 MHz at all three corners.

Tuning loop gain and range
--------------------------

The first tuning amplifier, a five-transistor stage per pair with a plain mirror, gave a low-frequency loop gain of 13.5, which leaves Gm R_T about 7 % short of 1 and lets that error drift with temperature. Cascodes on both sides raised the gain to about 50, but the pMOS cascode on VBPC capped VTUNE near 2.5 V at AVDD of 3.0 V. At 85 C and 3.0 V the loop ran out of range, V_M settled 5 % below the test voltage, and fc held at 4.54 MHz at typical (trim bench, first run).

The amplifier now keeps its nMOS cascodes on VCASN and has a plain, wide and long pMOS mirror (64u/8u, now 128u/4u, see the headroom entry below), so VTUNE reaches about 2.8 V at 3.0 V. The follower of the tuning reference and the error amplifier's mirror were widened for the same reason, since the ladder middle had dropped 39 mV below VREF at 85 C and 3.0 V. The loops bench now gives a low-frequency loop gain of 87 to 154 with 87 to 89 degrees of margin.

The same limit then showed at the slow corner, 85 C and 3.0 V, where the cells need VTUNE near 2.9 V, and fc held at 4.52 MHz (signoff run before the mirror change). With the wider mirror it holds at 4.62 MHz there (trim bench, slow corner at 85 C and 3.0 V), inside the 4.60 MHz limit with little margin. Wider triode devices (5u/2u) would lower the VTUNE needed to about 2.6 V, but they cost about 2 dB of THD at every corner (thd bench, -40.9 dB at typical), so they were not kept.

Distortion
----------

THD at 1 MHz and 0.6 Vppd was -42.7 dB at typical but -40.7 dB at slow and -39.6 dB at fast in the first cut, so the row was open. Three causes were found, one after the other, and each attempt below is a run of the thd bench on the schematic at the corner named.

The first cause was headroom. At the fast corner the input pair's drain sat only 0.16 V above its source at the signal peak, under the nMOS drain cascode, and the pair left saturation. We removed the drain cascode. With the tail split at the sources (below) but the cascode kept, the fast corner stayed at -39.9 dB; without the cascode it went to -46.7 dB.

The second cause was the triode degeneration carrying the branch's DC current, so that its resistance moved with the signal. We split the tail into two halves, one at each source, so the triode devices carry the signal current only. A DC sweep of one cell at the slow corner (0.3 V peak differential) then gave HD3 of -44.6 dB at 100 uA. Note that at a fixed Gm the cell's HD3 follows VTUNE, whatever the triode width or body connection: narrower devices (3u, 2.5u, 2u) gave -43.9, -45.0 and -46.5 dB in the filter at slow but needed 2.86 to 2.90 V of VTUNE at ss, 85 C and 3.0 V, past the tuning amplifier's range, and an isolated body at X or an rppd resistor in series changed nothing at the same VTUNE. A cell current of 120 uA instead of 100 uA gave 4 dB more in the DC sweep (-48.5 dB) at a lower VTUNE.

The third cause only shows in the filter. At the slow corner the filter stayed at -43.0 dB although the cell had improved by 4 dB. The common-mode loops of the B nodes crossed over at 1.9 and 4.5 MHz, so they wrote the 2 MHz ripple that the sensing cell's X carries under a full differential swing back onto node B's common mode (4.7 mV at 2 MHz). Every cell that reads node B has a Gm that moves by about 1.4 % per 10 mV of input common mode, so that ripple made third harmonic distortion. With an ideal common-mode sensor on node B, which is not part of the design, the filter gave -47.4 dB at slow. We made the control devices small (1u/2u against a 24u/2u mirror at each source), which lowers the loops' crossover well below 2 MHz, and the filter gave -45.2 dB at slow.

The split tail puts the tail's noise into the differential output, where the tail at X of the reference paper's transconductor cancels it. With the first IBIAS diode (16u/2u), the noise at the fast corner rose from 243 to 335 uVrms. The diode is now 16u/8u, so every VBN mirror runs at about 0.3 V of overdrive, and the noise came back to 304 uVrms. The tail at X with 120 uA cells and small control devices was also run: 256 uVrms at fast, but -43.7 dB at slow, so it was not kept.

Earlier attempts, at typical:

1. Input pair from 20u to 60u, triode from 5u to 4u: cell HD3 from -44 to -46 dB, filter from -41.7 to -42.0 dB at code 16.
2. Cell current raised 1.5 times with the tail at X, with half-scale master and replica cells to stay under 2 mA: cell HD3 -52 dB, but the filter gave -41.1 dB, because the common-mode ripple above was not yet understood.

Output common mode over mismatch
--------------------------------

With the small control devices of the distortion fix (1u/2u), the output common mode was 63 mV from VREF in the worst of 30 mismatch samples at tt, and two samples were over the 40 mV limit (operating_mismatch bench). A node's common mode settles where its control devices absorb the load and tail mismatch, so its error is that current over the control devices' gm, and the small devices that keep the B loops slow also make this error large. The error amplifier's offset adds to every node through VP.

The loads and tails are now 4 times the area (48u/4u and 44u/4u), the control devices 4u/4u at about 5 uA, and the error amplifier's pair 4u/16u. Six hand-run samples then gave 6 to 13 mV. Every VBN mirror now has the IBIAS diode's length of 4u, because the first split tails (L 2u) against an 8u diode moved the tail current by 2.4 % over temperature, which the small control devices could not absorb at ff and -40 C.

Headroom at 3.0 V and 85 C
--------------------------

At ss, 85 C and 3.0 V, fc with the code held was 4.68 MHz. The VBPC diode (1u/4u) put the load cascodes' sources at 1.95 V, so the cascodes kept 0.35 V at rest and went into triode at the output's peak, and the cells' DC gain fell. The tuning amplifier's mirror (64u/8u) had 0.26 V of overdrive and no gain left at a VTUNE of 2.78 V.

The VBPC diode is now 1.5u/4u, which leaves about 0.6 V to both the loads and their cascodes at 3.0 V at both temperature ends, and the mirror is 128u/4u. fc with the code held is 4.81 MHz there (trim bench). The tuning loop's gain at that point is still only about 6, against 55 to 270 at the other crossings (crossings table), because VTUNE sits at 2.80 V on a 3.0 V supply.

Input common-mode range
-----------------------

The gain at 1 MHz moves by about 9 dB per volt of input common mode, because gm1's X follows its input and the triode devices' overdrive with it. Over VREF +- 0.1 V the gain moves by +0.84 and -1.00 dB at tt (input_cm bench). We found no change to the cell that holds its Gm over that range without costing distortion, so the range is stated instead. The gain holds within 0.1 dB over VREF +- 8 mV at every corner (at +- 10 mV it moved 0.11 dB at slow), and the input_cm rows hold that.

Since then, gm1's triode gates have lines of their own that follow its X. The new leaf tune_shift holds the line of the unit left on at VTUNE + 1.25 (V(X1) - V(XD)), where XD is X of the replica's driver cell, whose inputs sit at VREF. The three switched units get a second line, which FSEL = 1 pulls to AVSS as the mode switch does with VTUNE_HI. A source-follower shifter like the common-mode level shifter tops out near 1.8 V, under the gates' 2.1 V at tt, so the cell is a differential difference amplifier in unity feedback. Two pMOS followers with their bulk on their source lift X1 and XD by about 1.1 V into the range of an nMOS pair, a second nMOS pair compares VTUNE with the output, and a pMOS common-source stage with a 2.4 pF Miller capacitor drives the gates. The output follows VTUNE from 1.25 V up to 2.95 V at AVDD = 3.0 V (ss, 85 C, the cell alone), so it keeps working when a change of the degeneration moves VTUNE. The cell draws 12 uA, and the AVDD current at tt is now 1.78 mA.

The X pair has 5/4 the W/L and 5/4 the tail current of the VTUNE pair, so the transfer of 1.25 is set by device ratios (1.250 to 1.256 at tt, slow, fast and ss, 85 C, 3.0 V, the cell alone). A transfer of exactly 1 is not enough. With a behavioural source in place of the cell it left +0.055 and -0.056 dB at -50 and +50 mV at tt, because the threshold of the triode devices rises with X through the body effect, and a transfer near 1.24 took the shift out there.

The cell must stay slow, because X carries a 2 MHz ripple at full swing. With a behavioural shift that followed X at once, THD at ff, -40 C and 3.6 V went from -46.8 to -44.7 dB. The loop crosses over at 41 to 46 kHz with 87 to 88 degrees of margin at tt, slow and fast in both modes (loops bench, rows shift_phase_margin and shift_phase_margin_fsel). The gate lines carry no other load, so gm1's own triode channels couple the ripple onto them. With 1.2 uA in the output stage they carried 0.9 mV of it, and THD at ff, -40 C and 3.6 V was 1 dB worse than with the gates on VTUNE. The output stage now runs at 10 uA, and 1/gm of its pMOS holds the ripple near 0.2 mV. The figures so far in this paragraph come from plain thd decks on the schematic with a 150 us power-up. On commit 79ae486 the thd bench at that crossing gives -46.3 dB at FSEL = 0 and -46.9 dB at FSEL = 1, against -46.5 and -45.4 dB in the crossings table, and -50.2, -49.9 and -50.1 dB at tt, slow and fast (-51.0, -51.4 and -50.5 dB at FSEL = 1).

Taking gm1's gates off VTUNE took about 0.6 pF from that node, and the tuning loop's start-up then overshot further and took 9.7 us at tt instead of 5.9 us. The VTUNE capacitor in caps_loop grew from 0.6 to 1.2 pF for that, and the start-up bench gives 6.0, 13.1 and 9.5 us at tt, slow and fast again. The new lines reach 1 % of their final value about 2 us after VTUNE at power-up and 5 us after it when FSEL changes (tt, schematic).

The input_cm bench now gives each input common mode an operating point of its own, because a step inside one transient would be read before this loop had settled. Its tone follows FSEL as in the thd bench, and the gain shifts at +- 100 mV are printed but held by no row. The figures below are the gain at each common mode less the gain at VREF, in dB, before the change (the circuit of commit d1470d9) and after it (commit 79ae486, with bench/nodeset.inc written again by make nodeset). Both come from ``signoff sim`` with this bench, on the schematic leaves with the extracted biquad 2, and slow_hot_low is ss, 85 C and 3.0 V with wcs passives from the crossings configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - FSEL
     - -50 mV, before / after
     - +50 mV, before / after
     - -100 mV, before / after
     - +100 mV, before / after
   * - tt
     - 0
     - +0.269 / -0.004
     - -0.315 / +0.005
     - +0.499 / -0.009
     - -0.687 / +0.012
   * - slow
     - 0
     - +0.194 / -0.002
     - -0.227 / +0.003
     - +0.361 / -0.005
     - -0.496 / +0.007
   * - fast
     - 0
     - +0.365 / -0.007
     - -0.430 / +0.007
     - +0.678 / -0.015
     - -0.939 / +0.018
   * - slow_hot_low
     - 0
     - +0.059 / -0.006
     - -0.065 / +0.006
     - +0.113 / -0.012
     - -0.138 / +0.013
   * - tt
     - 1
     - +0.332 / -0.006
     - -0.386 / +0.007
     - +0.618 / -0.014
     - -0.837 / +0.016
   * - slow
     - 1
     - +0.278 / -0.003
     - -0.324 / +0.003
     - +0.516 / -0.007
     - -0.706 / +0.010
   * - fast
     - 1
     - +0.413 / -0.010
     - -0.480 / +0.011
     - +0.771 / -0.022
     - -1.041 / +0.025
   * - slow_hot_low
     - 1
     - +0.106 / -0.007
     - -0.118 / +0.006
     - +0.202 / -0.014
     - -0.249 / +0.013

The small shifts left are of the other sign, so the transfer of 1.25 is a little high. They stay under a quarter of the 0.1 dB limit even at +- 100 mV. The largest are at ff, -40 C and 3.6 V with bcs passives, where the same run gives -0.015 and +0.016 dB at -50 and +50 mV at FSEL = 0 and -0.019 and +0.021 dB at FSEL = 1, and up to +0.052 dB at +100 mV. In the same run the gain of a 1 MHz tone at tt is -0.18 dB, and the Q of biquad 1 and biquad 2 read 0.537 and 1.298 at tt (function bench), as before the change.

Operating point
---------------

Newton, gmin stepping and source stepping all fail on the whole filter, which has several high-gain loops in one operating point. ngspice's transient fallback then finds it, but it failed in the distortion bench and in some mismatch samples. Every bench that needs an operating point then set ``optran 0 0 0 10n 20u 0``, which replaces the stepping by a 20 us power-up from zero at full supply. The supply source of the benches holds its full value at time zero except in the power-up benches, because the fallback takes the time-zero value of a ramped source, which first gave a noise figure of 1.3 uVrms from an unpowered filter.

The power-ups later set the run time of CI (see CI run time, below). Newton alone converges when it starts close to the answer, so ``make nodeset`` now powers the filter up once at each corner, crossing and trim point in both modes and writes every node's voltage into ``bench/nodeset.inc``, and the benches start Newton there (``optran 1 0 0 0 0 0``). Newton from the typical point alone failed at the slow corner and at FSEL = 1, so the file holds one point for each. A Newton that fails leaves its last iterate behind, and ngspice's own transient fallback then fails from there too (trim bench at tt, -40 C and 3.0 V, after gmin stepping and after Newton alone), so the trim and model benches reset the circuit before their own power-up, and a deck bench stops with ngspice's error. The drawn biquad 2's inner nodes have a file of their own (``bench/nodeset_biquad2.inc``), because ngspice stops at a nodeset of a node that the schematic biquad 2 lacks, which the tester's trim (``make trim``) met first. The start-up and operating benches still power up from zero, since that is what they measure, and so does the loops bench, whose probed netlists hold the schematic biquad 2. Its 80 us power-up left VTUNE 1.04 mV from its operating point at ss, 85 C and 3.0 V, over the sweeps' 1 mV check, so it now powers up for 120 us at FSEL = 0 (crossings run).

Distortion at the crossings
---------------------------

An independent run on the landed design gave -42.8 dB of THD at 1 MHz and 0.6 Vppd at ff, -40 C and 3.6 V with bcs passives (the fast_cold_high crossing), 0.8 dB from the limit. The sign-off corners had never shown it, because THD was not run at the crossings. A run of the thd bench on the schematic at fast_cold_high gave -42.4 dB here.

We took the waveforms apart at that crossing. Each cell's X carries a 2 MHz ripple of about 6 mV, because the two triode devices meet there and their square-law term lifts and drops X with the square of the differential swing. The level shifter of each B node carries that ripple to VCMC (5 mV at 2 MHz), the control devices of gm3 write it onto node B's common mode (4.3 mV on the output), and every cell that reads node B has a Gm that moves with its input common mode. The product is third-harmonic distortion, mostly from biquad 2, whose A2 node carried 1 mV at 3 MHz on a 44 mV fundamental. Both the ripple and the Gm's common-mode sensitivity grow as the triode devices' overdrive shrinks, and the overdrive is least at ff and -40 C, where the mobility is highest and the trim asks for the lowest Gm. VTUNE was 2.04 V there, while at ss, 85 C and 3.0 V it already sat at the tuning amplifier's ceiling of about 2.8 V. A narrower triode device buys overdrive at the cold corner only by pushing VTUNE past that ceiling at the hot one.

Attempts, each a run of the thd bench at fast_cold_high and of the operating bench at slow_hot_low for VTUNE, on the schematic:

1. The FSEL cell's triode degeneration in four units of L 4u (1.88u and 3 x 2u against the old 4u/2u): -43.7 dB, but VTUNE 2.87 V at slow_hot_low, over the ceiling. Widened by 5 % and 10 % to come back under it: -43.2 and -42.7 dB.
2. Triode bodies on X, in an isolated p-well: -40.1 dB at the same widths (VTUNE 2.70 V), and -43.5 dB when narrowed by a quarter (VTUNE 2.90 V). The body then carries X's ripple, so this was not kept.
3. An rppd resistor in series with each triode unit, so the resistor takes most of the swing and the triode device only tunes. With 2.3 kohm a side (about 0.4 of the degeneration) the triode must be about three times wider for the same VTUNE, and fast_cold_high gave -48.4 to -52.6 dB over the widths tried. The same with L 2u triode devices (a quarter of the gate area) gave -45.4 dB, and needed more VTUNE at the hot corner than L 4u, so L 4u was kept.

The cell now has a 9.1 kohm rppd (1u/35u) in series with a 7.8u/4u triode device in each of its four units. The thd bench gives -45.9 dB at fast_cold_high, -50.0 dB at slow and -48.9 dB at sf, 3.0 V and -40 C (schematic, 30 us power-up), against -42.4, -44.4 and -44.3 dB before, and VTUNE is 2.66 V at slow_hot_low, 0.14 V under the ceiling. The crossings table has the figures of the final design.

Our first VTUNE figures at slow_hot_low for the rppd cells came from 40 us transients and were up to 0.15 V low, because the tuning loop had not settled (next entry). Every VTUNE figure above comes from a 100 us transient.

Tuning loop settling
--------------------

With the rppd and the wider triode devices, start-up took 20.8 us at tt and 29.2 us at slow (startup bench, schematic), against about 4 us before. Every common mode settled in about 4 us, and VTUNE crept to its final value with a time constant near 7 us. Two causes add up. The triode gates now put several pF on VTUNE, against 2.4 pF of loop capacitor before, and the triode takes only part of the degeneration, so VTUNE moves Gm about three times less than it did.

The tuning amplifier's tails now carry 10 uA each, and the VTUNE capacitor is 0.6 pF, because the gates already hold the node. Start-up takes 8.2, 13.0 and 9.0 us at tt, slow and fast. Four times the tail current settles faster still, but the pair's tails then leave saturation, and VTUNE at slow_hot_low rose to 2.77 V, so it was not kept.

Mode ratio over mismatch
------------------------

The row fsel_ratio_mismatch holds 4 fc(FSEL = 1)/fc(FSEL = 0) - 1 within 1.5 % in every one of 30 mismatch samples at tt (fsel_ratio bench, both modes in one run a sample, so each sample keeps its mismatch). It has missed in every attempt so far, and it stands in ``signoff/pending`` with its best figure. With the master of attempt 12 it read -1.54 to +1.28 %, with a sigma of 0.69 %, a mean of -0.50 % and one sample outside, and without mismatch -0.42 % at tt, -0.51 % at slow and -0.06 % at fast. The design now (attempt 15, below) reads -1.30 to +1.72 % with two samples outside, and +0.02, -0.13 and +0.29 % without mismatch, which the row fsel_ratio holds within +-0.5 % at tt, slow and fast. Every figure comes from the sign-off configuration, with biquad 2 extracted.

The master sets fc in both modes. Its input offset adds to the 0.2 V test voltage, and because the split tails and the loads carry their mismatch through the degeneration, that offset changes with FSEL, where one unit of four carries it. The trim takes out only the part that both modes share. The unit left on also differs from the mean of the four in the master and in every filter cell.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the fsel_ratio bench over the same 30 samples (seeds 1 to 30, as the sign-off run sets them) with mismatch in one block at a time. Every sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim instance outside that block had the kit's ``mm_ok=0``, in uncommitted copies of the netlists of commit d1470d9 under ``build/``. Biquad 2 was simulated from its schematic, not from its extracted layout, so the figures are schematic figures. With ``mm_ok=0`` everywhere every sample gave -0.255 %, so nothing but the block varies. Without mismatch the same netlists gave -0.25 % at tt, -0.77 % at slow and +0.10 % at fast, where the extracted biquad 2 gives -0.46, -0.98 and -0.10 %.

Note that a sample with one block on draws other numbers than the same sample with every block on, so the table compares sigmas and not samples. The blocks' variances add up to a sigma of 0.84 %, against 0.72 % with every block on, which is about what the scatter of a sigma from 30 samples (13 %) allows.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Mismatch on
     - Sigma (%)
     - Lowest (%)
     - Highest (%)
   * - every block
     - 0.72
     - -1.89
     - +1.63
   * - master cell: loads, load cascodes, tails and control devices
     - 0.51
     - -1.34
     - +0.82
   * - master cell: loads only
     - 0.19
     - -0.70
     - +0.20
   * - master cell: load cascodes only
     - 0.002
     - -0.26
     - -0.25
   * - master cell: tails only
     - 0.39
     - -1.12
     - +0.56
   * - master cell: control devices only
     - 0.06
     - -0.38
     - -0.16
   * - master cell: input pair
     - 0.06
     - -0.43
     - -0.14
   * - master cell: degeneration (triode and rppd units)
     - 0.12
     - -0.54
     - -0.11
   * - string-select switches
     - 0.002
     - -0.26
     - -0.25
   * - tuning amplifier
     - 0.07
     - -0.35
     - -0.09
   * - tuning reference with its error amplifier
     - 0.03
     - -0.32
     - -0.17
   * - four trim string copies
     - 0.20
     - -0.63
     - +0.25
   * - master's sensing cell and level shifter
     - 0.009
     - -0.29
     - -0.24
   * - filter cells (every gm in the biquads and the replica)
     - 0.57
     - -1.35
     - +0.96
   * - filter cells: loads, load cascodes, tails and control devices only
     - 0.49
     - -1.26
     - +0.47
   * - filter cells: input pairs only
     - 0.02
     - -0.31
     - -0.22
   * - filter cells: degeneration only
     - 0.18
     - -0.56
     - +0.19
   * - filter cells: biquad 1's four cells only
     - 0.28
     - -0.91
     - +0.29
   * - filter cells: biquad 2's four cells only
     - 0.27
     - -0.89
     - +0.28
   * - filter cells: the replica's two cells only
     - 0.40
     - -1.19
     - +0.35
   * - bias, mode switches, replica error amplifier and level shifters
     - 0.06
     - -0.37
     - -0.13
   * - capacitors
     - 0.001
     - -0.26
     - -0.25
   * - the bench's 1 kohm source
     - 0
     - -0.26
     - -0.26

Three blocks carry the spread. The master's tails and loads set the part of its offset that changes with FSEL, as described above. The four trim string copies matter because R_T was copy 1 alone at FSEL = 0 and the sum of all four at FSEL = 1, so the ratio carried the difference between copy 1 and the mean of the four.

The filter cells act through the common mode, not through their Gm. Every cell that reads a B node has a Gm that moves with its input common mode, while the master's inputs sit at VREF. With the replica's two cells alone mismatched, the common mode of every node moved by 4.6 to 7.5 mV (sigma) between the modes, and the ratio followed it at -0.065 % per mV (correlation -0.98). With biquad 1's cells alone, node B1 moved by 7.8 mV (sigma) between the modes, and the ratio followed that node (correlation -0.88), not node A1. The mismatch of each node's control devices and of the replica's cells is absorbed as a common-mode error, and it changes with FSEL because one load and tail unit of four carries it at FSEL = 1.

Attempts
~~~~~~~~

Each attempt is a run of the fsel_ratio bench over the 30 samples at tt. Attempts 1 to 4 ran on the sign-off configuration. Attempts 5 to 12 ran on the per-block netlists above with every block on (schematic biquad 2), and the design kept was then run on the sign-off configuration too.

1. The master built from the filter cell, and the three switched rppd units drawn as one m = 3 instance (which draws one unit's mismatch for all three): -2.36 to +3.43 %, 10 samples outside. A reviewer traced it to the master's offset, 1.58 mV at one sigma at FSEL = 0 and 3.63 mV at FSEL = 1.
2. The master in its own cell (gm_master), with the filter cell's input pair and degeneration and its loads, tails and control devices at nine times the area and the same W/L, and every rppd unit its own instance: -2.39 to +1.26 %, sigma 0.92 %, 2 samples outside.
3. The master's loads, tails and control devices at 25 times the area (L 20u): -2.79 to +0.17 %, sigma 0.79 %, 11 samples outside. The spread fell little, and the longer devices moved the ratio by about -0.7 % without mismatch.
4. The crossings then showed that the long devices of attempts 2 and 3 do not carry the filter cell's current at the same W/L (next entry), which had put the master's outputs 130 mV under VREF. With their widths set for the filter cell's currents, at nine times the area: -2.22 to +0.95 %, sigma 0.83 %, 2 samples outside. The sign-off configuration gives the same figures on commit d1470d9, and the table above starts from this design.
5. The tuning reference centred on the master's output common mode (the string's tap) instead of VREF, so that the replica's error reaches the master as it reaches every filter node. The replica's cells fell from 0.40 to 0.05 %, but the master's sensing cell rose from 0.01 to 0.40 %, and every block on gave -1.69 to +1.62 %, sigma 0.74 %.
6. Attempt 5 with the sensing cell built as gm_master: the sensing cell gave 0.14 %, and every block on -1.60 to +0.58 %, sigma 0.51 %. We went back to VREF to find out what the master alone can gain.
7. The master's loads and tails at L 24u (75.4u and 61.7u units, four times the area of attempt 4). The master's loads, tails and control devices fell from 0.51 to 0.26 %, and every block on gave -1.56 to +1.62 %, sigma 0.63 %.
8. Attempt 7 with the trim string copies 1 and 2 in parallel with copies 4 and 3 at FSEL = 0 and all four in series at FSEL = 1, through a third string switch (S2). R_T(FSEL = 1)/R_T(FSEL = 0) is then 4 to first order in the copies' mismatch. The copies fell from 0.20 to 0.004 %, and every block on gave -1.14 to +1.30 %, sigma 0.54 %. The ratio without mismatch at slow went from -0.77 to -0.31 %, because copy 1 alone used to sit lower than the mean of the four copies at FSEL = 1, so the on-resistance of its trim switches differed between the modes. Now both modes spread the copies over the same potentials. Start-up took 28.8 us at tt against 5.9 us (startup bench), because the master's loads put four times their former gate area on VBP, which the bias charges with 10 uA.
9. Attempt 8 with the centring of attempt 6, and the master's control devices at four times the filter cell's current (45.36u/12u), taken from its tails (42.88u/24u units), so that its common mode follows the filter nodes more closely. Every block on gave -1.28 to +0.54 %, sigma 0.49 %, and the sign-off configuration -1.50 to +0.58 %, sigma 0.54 %, with no sample outside. The ratio without mismatch fell to -0.60, -0.69 and -0.24 % at tt, slow and fast, because the master's common mode still changes with FSEL by up to 3.2 mV more than the filter nodes' (1.6 mV at tt). The master's common-mode loop kept only 47 degrees of margin at tt (loops bench), so we dropped this attempt.
10. The tuning amplifier's offset changes with FSEL by 0.24 mV at tt and 0.53 mV at fast, which moves the ratio by -0.11 and -0.27 % without mismatch. On attempt 8 we tried a mirror of 256u/8u, tails of 16u/8u, and pairs of 4u/4u with cascodes of 8u/4u. None changed it by more than 0.05 mV at tt, and the last cut it to 0.34 mV at fast, so none was kept.
11. The loads at L 16u (49.93u units) with the tails at L 24u and the tuning amplifier of attempt 10's last variant took start-up to 16.2 us at tt, so they were not kept either.
12. Attempt 8 with the loads back at 37.3u/12u and the tails alone at L 24u. The tails fell from 0.39 to 0.20 % and the master's loads, tails and control devices from 0.51 to 0.32 %. Every block on gave -1.09 to +1.36 %, sigma 0.54 %, and the sign-off configuration -1.54 to +1.28 %, sigma 0.69 %, one sample outside. Start-up takes 7.5, 13.6 and 10.0 us at tt, slow and fast, and the settling after FSEL changes 14.8, 13.4 and 9.9 us. This is the design now.

We also tried the test voltage at 0.1 and 0.3 V on the design of attempt 4. The ratio without mismatch at slow then read -0.57 and -1.14 %, against -0.77 % at 0.2 V, because the master's Gm at a DC input of 0.2 V is compressed more at FSEL = 1. A larger test voltage would shrink every offset but move the ratio at slow by more.

What is left is mostly the filter cells' own common-mode error, which the master does not see. The replica's cells give 0.40 % and either biquad's cells 0.28 %, mostly through node B. It needs a change to the filter cell or the replica, for example control devices with more gm at the same current, a Gm with less common-mode sensitivity, or a replica of lower mismatch that still carries the filter cell's currents at every corner. The master's remaining share (0.32 %) can only shrink with more gate area on VBN and VBP, which slows start-up.

Later attempts, on the design with the wider triode units, the compact biquad 2 and tune_shift (sign-off configuration, biquad 2 extracted, 30 samples at tt):

13. The tuning reference centred on the string's common-mode point, with the sensing cell built as gm_master (attempts 5 and 6 on the design of attempt 12): -1.81 to +0.62 %, three samples outside. Without mismatch the ratio read -0.78, -1.04 and +0.12 % at tt, slow and fast, a spread over the corners twice that of attempt 12, so it was not kept.
14. Attempt 13 with the master's control devices at four times the filter cell's current (attempt 9) and 4.9 pF instead of 2 pF on each master output for its common-mode loop's margin: -1.76 to +1.73 %, sigma 0.94 %, and the master's loop kept only 54.6 degrees at fast. Not kept.
15. Attempt 12 with a 53 ohm rppd in series with R_T at FSEL = 0 only (string_select), which centres the ratio without mismatch: +0.02, -0.13 and +0.29 % at tt, slow and fast (fast at its code 5), and over mismatch -1.30 to +1.72 %, sigma 0.80 %, mean -0.03 %, two samples outside. This is the design now and the best figure of this design. The resistor is about 0.42 % of R_T at the typical code, and its share grows as the code rises, which lifts the slow corner (code 27) more than the fast one (code 5), as the ratio without mismatch needs.

The ratio without mismatch also drifts with the corner, by about 0.6 % from slow to fast, for two reasons that we found with scratch decks of the schematic (power-ups of 150 us, then AC sweeps). The switched units at FSEL = 1 are off, but each leaves its three rppd strips and its triode device's drain on the s nodes, about 30 fF a side, which lowers the FSEL = 1 fc by about 1.1 % at every corner. And each triode device's channel is a distributed RC line whose gate is held by VTUNE, with a time constant of L^2/(mu Vov). Its phase lead lowers the Q of both biquads at FSEL = 0, most where the overdrive is least (ff, cold), and four times less at FSEL = 1, where the signal is four times slower. The trim corrects only fc, at 27 C and 3.3 V, so the Q loss that changes with the corner shows up in the mode ratio. Shorter triode devices would cut that lead by the square of the length, but L 2u cost 3 dB of THD in earlier attempts (distortion at the crossings, attempt 3).

Master common mode with long devices
------------------------------------

The start-up bench at every crossing ended with the master's outputs at 1.47 V, 130 mV under VREF, where its rule asks for 40 mV. The master's cell had its loads, tails and control devices at three times the filter cell's W and L. At L 12u they do not carry the current of the L 4u devices at the same bias (a DC run at tt gave 3.5 % less in the load, 5.3 % more in the tail and 6 % more in the control device), so the master's control devices ran out of range and its common-mode loop settled off VREF.

The master's widths are now set for the filter cell's currents at L 12u (37.3u loads, 31.34u tails, 11.34u control devices). The start-up bench gives 5.9, 13.6 and 11.4 us at tt, slow and fast, with every common mode, the master's too, within 40 mV of VREF.

Model fit on an unsettled power-up
----------------------------------

A clean-clone run of CI on commit a6933af gave 4.55 % between the model's fc and the transistors' at tt, against the row's 2 %. The model bench powers the filter up for each code, and its 20 us power-up, which settled the old cell, leaves the tuning loop of the rppd cell short of its final VTUNE (95 mV at tt after 20 us, found while the loops bench was shortened), so each code's fc was measured off by a different amount. With 40 us the error fell to 2.34 % (make model-check at tt), all of it at code 31, where the transistors gave 6.413 MHz against the model's 6.563 MHz. That deck alone with a 100 us power-up gave 6.501 MHz, 0.96 % from the model, because the highest codes drive VTUNE furthest. The model bench then powered up for 100 us. It now starts Newton from the nodesets (Operating point, above), which gives the exact operating point, with a 100 us power-up only where Newton fails, and model-check at tt gave 0.94 % before the ceiling below and 0.39 % with it. The same run found the fast corner's code to be 5, where the table held 9 from a trim run made while the master's common mode was off, and the table now holds 5.

CI run time
-----------

The first official CI run with both modes (commit 205792b) took 6826 s and failed. The planted trim fault, which reruns the model bench, hit signoff's limit of 60 minutes, and the replica fault's patch no longer applied, since the error amplifier had gained its VBN_HI pin. Every bench powered the whole filter up from zero for 40 us (100 us in the model bench, at 10 ns steps), so each run took about a minute of CPU, and each trim row ran four to six power-ups. The operating point now comes from Newton, started at the corner's point in ``bench/nodeset.inc`` (Operating point, above). A PSRR run takes 3.5 s against 57 s with the same 76.496 dB, and the model bench at tt 65 s. The first full run with nodesets at the three corners alone took 28 minutes, most of it in the trim rows at the fast corner, whose decks at 27 C and 3.3 V missed Newton and powered up instead. With points for every trim condition the two sign-off runs took 14.6 minutes on 8 cores (88 CPU minutes, commit 31d3f15), and the replica fault's patch was made again on the current netlist.

Model ceiling at the fast corner
--------------------------------

The first run of the model bench with Newton at every code gave 6.61 % between the model's fc and the transistors' at the fast corner, all at code 31, where the transistors gave 7.391 MHz against the model's 7.880 MHz (signoff run on commit 7f2f5d0). VTUNE sat at 3.44 V on the 3.6 V supply, and the master's test voltage at 0.179 V against 0.2 V, so the tuning loop had run out of range. A 100 us power-up of that deck gave the same fc and VTUNE. The rppd in each degeneration unit, which fixed the distortion, takes part of the cell's resistance out of VTUNE's reach, so the highest codes at the fast corner ask for more Gm than the triode devices can give. The fast corner ships at code 5 and its trim never goes above code 16, so we kept the circuit and gave the model the ceiling. Its fc now bends over hard (with an exponent of 40) at fc_max, which the model bench fits from code 30 wherever that code falls short of the per-bit law, and code 31 stays a check. The model bench then gave 0.39, 0.32 and 0.20 % at tt, slow and fast, with fc_max at 6.68 MHz at tt, none at slow and 7.42 MHz at fast (commit 31d3f15).

Q of the biquads at the cold fast crossing (open)
-------------------------------------------------

The crossings run on commit 27926ac gave a Q of 1.2755 for biquad 2 in the filter at ff, -40 C and 3.6 V, 0.4 % under our own row's 1.2805 (1.3066 within 2 %), while the sign-off corners gave 1.287 to 1.305. The capacitor ratio had been set for the cell's Q loss at tt, and the Q loss is largest where the triode devices have the least overdrive (see the mode-ratio entry). The compact biquad 2 then took wiring off node A, and its Q at the fast corner fell to 1.2806. Node A now has 37 units a side instead of 36, the two extra ones in the top row of the array's dummy ring, and biquad 2's Q in the filter reads 1.309, 1.319 and 1.296 at tt, slow and fast (make check on commit 62842c0) and 1.283 to 1.327 over the crossings (commit e0dee09).

The same crossings run gives biquad 1's Q as 0.5299 at ff, -40 C and 3.6 V, under our own row's 0.5304, for the same reason. It stays open here. Centring both biquads' Q, and with it the response shape, over every corner and crossing is the next step, with biquad 1 drawn.

Q of biquad 2 in the compact layout
-----------------------------------

The first compact layout of biquad 2, with the cells in one row under a capacitor array of four rows and node B as a checkerboard, gave a Q of 1.2906, 1.2997 and 1.2764 at tt, slow and fast (signoff run of zarvel_biquad on the extracted layout, each layout with nodesets of its own). The old layout gave 1.2948, 1.3033 and 1.2813, so the filter's own row (1.2805 at least) would have missed at fast. The extraction had taken about 160 fF off each A2 node and about 60 fF off each B2 node, with the P-to-N coupling counted twice. Q follows the square root of C_A over C_B, so the lighter node A lowered it more than the lighter node B raised it.

Node B's units now stand in four quadrants, bn at lower left and upper right, which leaves fewer P-to-N plate edges than the checkerboard, and X2 and X3 stand in the middle of the row, under node B's capacitors, which shortens its buses. Each B2 node lost about 30 fF more, and Q came back to 1.2949, 1.3035 and 1.2809. Biquad 2's f0 in the filter rose from 5.057 to 5.181 MHz at tt (function bench), because both nodes are lighter.

Tuning window at the hot slow corner
------------------------------------

An independent run on the landed design (commit 210e3ce) showed that at ss, 85 C and 3.0 V with wcs passives the shipped slow code 27 already put VTUNE at 2.776 V, against the tuning amplifier's ceiling of about 2.86 V. Codes 28 to 31 added 0.7, 0.2, 0.15 and 0.1 % of fc each, where a code should add about 1.7 %, so the loop gain there was under one and a slow part trimmed a code or two higher, or one whose mismatch asks for more Gm, ran unregulated at the hot end. The review of these repairs (N3) showed that the ceiling cannot move up by more than about a code, so the VTUNE that this corner needs had to come down.

Each triode device's overdrive at a given Gm falls as it is widened, at every corner. The cold fast end (ff, -40 C, 3.6 V, bcs) has the least overdrive and sets THD, so each step down at the hot slow end costs THD there, and we spent the margin that the rppd degeneration had bought. The rows tuning_headroom and tuning_headroom_fsel now hold the smaller of the two fc steps from the shipped code to the shipped code + 2 at the slow corner held at 85 C and 3.0 V, at least 1.2 % in each mode.

Attempts, each trimmed at 27 C and 3.3 V on the schematic biquad 2 and powered up for 150 us before every AC sweep and THD record (scratch decks of the leaf netlists on commit d1470d9 with the triode widths changed in the filter and master cells). Widths are the unit left on and each of the three switched units, all L 4u. VTUNE is at the shipped slow code held at 85 C and 3.0 V.

.. list-table::
   :header-rows: 1

   * - Triode units
     - rppd unit
     - VTUNE, FSEL = 0 / 1
     - smaller step, FSEL = 0 / 1
     - THD at ff, -40 C, 3.6 V, FSEL = 0 / 1
   * - 6u and 7.8u (landed)
     - 1u/35u
     - 2.748 / 2.676 V
     - 0.30 / 1.18 %
     - -46.6 / -45.5 dB
   * - 7.5u and 9.75u
     - 1u/35u
     - 2.507 / 2.461 V
     - 1.77 / 1.92 %
     - -45.0 / -43.3 dB
   * - 6u and 7.8u
     - 1u/25u
     - 2.250 / 2.333 V
     - 2.10 / 2.00 %
     - -41.7 / -40.0 dB
   * - 6u and 9.36u
     - 1u/35u
     - 2.602 / 2.676 V
     - 1.18 / 1.18 %
     - -45.7 / -45.5 dB
   * - 6.6u and 9.36u
     - 1u/35u
     - 2.574 / 2.578 V
     - 1.43 / 1.80 %
     - -45.5 / -44.6 dB
   * - 6.3u and 9.75u
     - 1u/35u
     - 2.557 / 2.625 V
     - 1.55 / 1.63 %
     - -45.4 / -45.0 dB

A shorter rppd costs far more THD for each volt of VTUNE than a wider triode device, because the triode device then carries more of the swing. The unit left on sets THD at FSEL = 1 and the switched units set VTUNE at FSEL = 0, so they were sized apart. The cell now has 10.2u/4u switched units and a 6.3u/4u unit left on, with the 9.1 kohm rppd kept. On the extracted biquad 2 (signoff sim on commit 03a5a95) the trim keeps codes 18, 27 and 5, the smaller step at the slow corner held at 85 C and 3.0 V is 1.68 % at FSEL = 0 and 1.75 % at FSEL = 1, and THD at ff, -40 C, 3.6 V is -45.1 dB at FSEL = 0 and -44.9 dB at FSEL = 1. Start-up at ss, 85 C, 3.0 V still takes 36 us, set by VTUNE's last approach (the common modes settle within 10 us), because the wider units add about a third to the triode gate capacitance on VTUNE.

Planted string fault after the mode-ratio repair (open)
-------------------------------------------------------

The planted fault string_switch_wrong_phase puts S1's gate on FSELB, so every string switch is open at FSEL = 1 and the tuning loop loses R_T. On the mode-ratio branch, before tune_shift and the compact biquad 2 were merged, it moved the output common mode at FSEL = 1 by 172 mV at tt, and output_cm_fsel caught it. On this design the tuning loop pulls VTUNE down to about 0.7 V and the output common mode moves by only 32, 0.4 and 26 mV at tt, slow and fast (operating bench on the patched netlists), under the row's 40 mV. A start-up at FSEL = 1 (row startup_fsel, new) leaves every node 0.15 to 0.4 V under VREF at the end of its record, but the startup bench reports a record that never settles as a run without a value, which the fault check does not count as a failed row (clean-clone CI run on commit 0f70e87). The fault stays in, aimed at output_cm_fsel, and stands in ``signoff/pending`` as a missed fault.

The centring resistor that came with the mode-ratio repair has its own planted fault, centring_resistor_in_wrong_leg, which draws it in S1's leg instead of S0's. The ratio without mismatch then reads -0.50, -0.72 and -0.14 % at tt, slow and fast, and the row fsel_ratio catches it at slow (signoff sim on the patched netlists).

