# zarvel

zarvel is a hard-macro anti-alias filter for the SAR ADC of a mixed-signal microcontroller. It is a fully differential fourth-order Butterworth gm-C low-pass on IHP SG13G2 (sg13_hv MOS, rppd resistors, cap_cmim capacitors), whose 5.00 MHz corner is set by a 5-bit production trim on static pins. A static pin FSEL moves the corner to 1.25 MHz for an ADC at a quarter of the rate, with the same trim code. It runs from AVDD of 3.0 to 3.6 V over -40 to 85 C.

Its common-mode feedback has no high-gain amplifier in the node loops. Each node's common mode is sensed at the common-source node X of a transconductor that is already part of the filter, and a pMOS-then-nMOS source-follower level shifter carries V(X) up to the gate of that node's tail control transistors. A replica loop moves the shift of every level shifter through VP, so the output common mode holds at VREF = 1.6 V over process and temperature.

```
              +------------- biquad 1 -------------+   +------------- biquad 2 -------------+
 INP/INN ---->| gm1 -> node A1 -> gm3 -> node B1 --+-->| gm1 -> node A2 -> gm3 -> node B2 --+----> OUTP/OUTN
 (1 kohm)     |  gmQ on A1, gm2 from B1 to A1      |   |  gmQ on A2, gm2 from B2 to A2      |      2 pF ADC per side
              |  one level shifter per node        |   |  one level shifter per node        |
              +------------------------------------+   +------------------------------------+
   VREF ---> replica CM loop (5T error amplifier) --- VP, VCMR --> every level shifter, every gm2 tail
   IBIAS --> bias --- VBN, VBP, VBPC ---------------------> every transconductor, shifter, amplifier (VCASN: tuning amplifier)
   TRIM[4:0] -> trim string -> master transconductor and tuning amplifier --- VTUNE ---> every transconductor
   FSEL -----> mode switches --- VTUNE_HI, VBN_HI, VBP_HI, VBPC_HI --> three of four units in every transconductor
               four trim string copies: two pairs in parallel at FSEL = 0, all in series at FSEL = 1
   VTUNE, X1 -> tune_shift --- VT1, VT1_HI ---> the triode gates of gm1 in biquad 1
```

At FSEL = 1 every transconductor runs at a quarter of its Gm and current. Each of its degeneration, load, load-cascode and tail devices is four units, and the mode switches turn three of them off (their gates to AVSS or AVDD), so each remaining unit keeps its overdrive and the noise stays near that of the 5 MHz mode. The master's R_T is four copies of the trim string on the same TRIM bits: copies 1 and 2 in parallel with copies 4 and 3 at FSEL = 0, and all four in series at FSEL = 1, so R_T grows by exactly four whatever the copies' mismatch, the tuning reference keeps its 0.2 V, and the code that gives 5.00 MHz also gives 1.25 MHz. A 53 ohm rppd in series with R_T at FSEL = 0 centres the ratio of the two corners over the process corners. Each degeneration unit is a 9.1 kohm rppd in series with a triode device on VTUNE, so the resistor carries much of the signal and the triode device only tunes, which keeps the distortion low at the cold, fast corner where the triode devices have the least overdrive. The three switched triode units are 10.2u/4u, wide enough that the tuning loop keeps about two codes of range at ss, 85 C and 3.0 V, and the unit left on is 6.3u/4u, which sets THD at FSEL = 1.

Only gm1 of biquad 1 sees the input common mode, which moves its X and with it the overdrive of its triode devices. Its triode gates therefore have lines of their own, which a small amplifier (tune_shift) holds at VTUNE + 1.25 (V(X1) - V(XD)), where XD is X of the replica's driver cell with its inputs at VREF. The gain then holds within 0.1 dB over VREF +- 50 mV of input common mode.

## Results

Every figure in the first two tables comes from transistors: the xschem leaf cells with estimated wire loads and the hand-written SPICE above them, except biquad 2, which is simulated from its extracted layout in every row. The model's row compares the Verilog-A model, fitted at each corner, with those transistors. The figures come from `make check` on commit 62842c0, where `signoff run signoff/zarvel_biquad.toml -j 8` ended SIGNOFF PASS (zero DRC errors, LVS match, the Q row and the planted layout fault) and `signoff run signoff/zarvel.toml -j 8` left fsel_ratio_mismatch as its only failing row. The row startup_fsel and the planted fault of the centring resistor came later. A clean-clone run of `.ci/run` on commit aa1ba5a (CI=true, an empty HOME and a copy of the shared folder beside the clone) gave exactly the same figures, with startup_fsel at 10.1, 11.1 and 9.2 us and the centring resistor's fault caught by fsel_ratio, 470 unit tests passed, zarvel_biquad SIGNOFF PASS and zarvel SIGNOFF OPEN with only the pending items below, in 12.2 minutes on 8 cores (68 CPU minutes). The same run on commit bceb4c9, which changed only documents, gave the same figures in every row of the datasheet, which it wrote, in 10.3 minutes (55 CPU minutes). An earlier clean-clone run of the same circuits took 25.7 minutes on a busier machine, with every bench slower by about three times. Each bench starts Newton from the corner's operating point in `bench/nodeset.inc`. Every column runs at the shipped code of `bench/trim_codes.inc` (17, 27 and 5 at tt, slow and fast), which the trim rows show the production trim to find. The held fc lists the least and greatest of the four points at each corner.

5 MHz mode (FSEL = 0), the rows of the specification:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| fc after trim, 27 C and 3.3 V | 4.85 to 5.15 MHz | 4.97 (code 17) | 5.02 (code 27) | 5.04 (code 5) | met |
| fc with the code held, 3.0 to 3.6 V, -40 to 85 C | 4.60 to 5.40 MHz | 4.89 to 5.03 | 4.88 to 5.10 | 4.95 to 5.09 | met |
| differential PSRR at 1 MHz, worst of 30 samples | at least 35 dB | 52.8 | | | met |
| output common mode from VREF | at most 40 mV | 0.52 | 0.70 | 0.36 | met |
| THD at 1 MHz, 0.6 Vppd | at most -42 dB | -49.7 | -49.7 | -49.2 | met |
| output noise, 1 kHz to 10 MHz | at most 350 uVrms | 243 | 205 | 278 | met |
| AVDD current | at most 2 mA at tt | 1.78 | | | met |
| gain of a 1 MHz tone | -0.5 to 0.5 dB at tt | -0.18 | | | met |
| 20 MHz tone below a 1 MHz tone | at least 35 dB | 48.3 | 48.1 | 47.7 | met |
| phase margin, node CM loops, worst | at least 55 deg | 74.7 | 75.0 | 74.0 | met |
| phase margin, replica loop | at least 55 deg | 73.5 | 73.6 | 73.2 | met |
| phase margin, tuning loop | at least 55 deg | 89.8 | 90.2 | 90.2 | met |
| start-up to settled, AVDD ramped in 1 us and in 100 us after IBIAS and VREF | at most 50 us | 7.5 | 14.3 | 10.2 | met |
| Q of biquad 2, drawn and extracted alone | 1.241 to 1.372 | 1.309 | 1.319 | 1.296 | met |
| model fc against transistors, worst of 10 codes | at most 2 % | 0.28 | 0.20 | 0.42 | met |

1.25 MHz mode (FSEL = 1), at the shipped code of the 5 MHz mode, rows of our own, from the same run:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| fc after trim, 27 C and 3.3 V | 1.2125 to 1.2875 MHz | 1.244 | 1.253 | 1.266 | met |
| fc with the code held | 1.15 to 1.35 MHz | 1.220 to 1.260 | 1.218 to 1.272 | 1.242 to 1.281 | met |
| THD at 250 kHz, 0.6 Vppd | at most -42 dB | -50.8 | -51.3 | -50.3 | met |
| output noise, 1 kHz to 10 MHz | at most 350 uVrms | 272 | 229 | 310 | met |
| output common mode from VREF | at most 40 mV | 0.16 | 0.33 | 0.05 | met |
| AVDD current | at most 0.8 mA at tt | 0.56 | | | met |
| differential PSRR at 250 kHz, worst of 30 samples | at least 35 dB | 53.0 | | | met |
| phase margin, node CM loops, worst | at least 55 deg | 73.8 | 74.4 | 72.0 | met |
| phase margin, replica loop | at least 55 deg | 72.3 | 72.8 | 71.0 | met |
| phase margin, tuning loop | at least 55 deg | 83.5 | 84.6 | 83.2 | met |
| start-up to settled, AVDD ramped in 1 us and in 100 us after IBIAS and VREF | at most 50 us | 10.1 | 11.1 | 9.2 | met |
| settling after FSEL changes, the worse way, same sources | at most 50 us | 13.6 | 10.8 | 9.0 | met |
| 4 fc(FSEL = 1)/fc(FSEL = 0) - 1, no mismatch | -0.5 to 0.5 % | +0.03 | -0.11 | +0.29 | met |
| 4 fc(FSEL = 1)/fc(FSEL = 0) - 1, every one of 30 samples | -1.5 to 1.5 % | -1.30 to +1.72 | | | missed, pending |
| gain of a 250 kHz tone | -0.5 to 0.5 dB at tt | -0.17 | | | met |
| 5 MHz tone below a 250 kHz tone | at least 35 dB | 48.2 | 47.9 | 47.7 | met |

The start-up rows ramp AVDD from 0 V, in 1 us and in 100 us, with IBIAS, VREF, the inputs and the TRIM and FSEL pins applied before the ramp starts: IBIAS from a 10 uA source with 5 Mohm from AVDD, VREF at 1.6 V through 10 kohm and each input at VREF through 500 ohm. Each figure is the time from the end of the ramp until every node's common mode is within 40 mV of VREF and VTUNE within 1 % of its final value. The FSEL settling row starts from the filter settled in the other mode, with the same sources, and drives FSEL through 1 kohm with a 10 ns edge. These figures hold for these sources only: with IBIAS and VREF ramped together with AVDD, or IBIAS from an ideal 10 uA source, the filter settles in a different time, at some corners a longer one.

``signoff/pending`` holds one row, fsel_ratio_mismatch, whose best figure is above (two of the 30 samples outside, fifteen recorded attempts in `doc/failures.rst`), one planted fault that the design no longer shows in its row (string_switch_wrong_phase: with every string switch open at FSEL = 1 the output common mode moves by up to 32 mV, under output_cm_fsel's 40 mV, see `doc/failures.rst`), and the two parts not built yet, biquad 1's layout and power-down. A per-block run over the 30 samples showed that the filter cells' own common-mode error, which changes with FSEL and moves the Gm of every cell that reads the node, carries most of what is left, with the master's loads and tails next. Without mismatch the ratio is centred within 0.3 % at the three corners by a 53 ohm rppd in series with R_T at FSEL = 0.

The other rows of our own hold the trim code table to the trim (0 codes at every corner), the trim's differential nonlinearity from the model's fit of each bit within 1 LSB (-0.21, +0.14 and -0.20 LSB), the tuning range left at the slow corner held at 85 C and 3.0 V (the smaller of the steps to the next two codes, 1.64 % at FSEL = 0 and 1.70 % at FSEL = 1, against 1.2 %), the Q of biquad 1 (0.535, 0.537 and 0.534 at tt, slow and fast, within 2 % of 0.5412) and of biquad 2 in the filter (1.309, 1.319 and 1.296, within 2 % of 1.3066), the gain at an input common mode of VREF +- 50 mV (within 0.009 dB of the gain at VREF at FSEL = 0 and 0.011 dB at FSEL = 1, and within 0.026 dB at +-100 mV, printed), tune_shift's phase margin (87.0 to 87.8 degrees in both modes), and the output common mode over 30 mismatch samples at tt (17.2 mV at worst, against 40 mV). The stretch rows give -49.2 dB of THD against -50 dB (missed at every corner) and 52.8 dB of PSRR against 45 dB (met). The crossings table (`doc/crossings.rst`, make crossings on commit e0dee09, both modes) keeps THD at -44.6 dB or better at every crossing at FSEL = 0 and -46.6 dB or better at FSEL = 1, start-up within 35.6 us and FSEL settling within 31.9 us with the sources above, and misses one row of our own: biquad 1's Q in the filter reads 0.5299 at ff, -40 C and 3.6 V, against 0.5304 (see `doc/failures.rst`). The Verilog-A model and the datasheet still cover the 5 MHz mode alone, so the model's row holds at FSEL = 0.

The model gives the records that are too long for CI (`make model-records`, in `doc/model_records.rst`). They were run on commit ae07ae7 with the records code not yet committed, and the circuits are those of cb0f728, before the four-unit cell with its rppd degeneration. They were not rerun on this design, whose distortion at the same corners is 3 to 6 dB lower, so the largest outputs and ranges below are those of the earlier design. Each figure below comes from the model, over the transistors' integrated noise and power from the model bench.

| Figure (model) | tt | slow | fast |
|---|---|---|---|
| largest 1 MHz output at -42 dB THD | 0.82 Vppd | 0.75 Vppd | 0.90 Vppd |
| dynamic range for the ADC, that output over the noise | 61.6 dB | 62.2 dB | 61.1 dB |
| one tone at 33 dB of signal to IM3 (0.9 and 1.1 MHz) | 1.11 Vppd | 1.00 Vppd | 1.22 Vppd |
| dynamic range at 33 dB of signal to IM3 | 64.1 dB | 64.8 dB | 63.7 dB |
| figure of merit, P / (poles x fc x DR) | 113 aJ | 89 aJ | 134 aJ |

The dynamic range at 33 dB and the figure of merit follow "A Divide and Conquer Technique for Implementing Wide Dynamic Range Continuous-Time Filters" (section V and equation 1). The model is a little more linear than the transistors. A two-tone run on transistors at tt, with 0.3 Vppd a tone, gives 55.0 dB of signal to IM3 against the model's 57.5 dB, and the model's THD at 0.6 Vppd is 0.8 to 1.5 dB below the transistors' at the three corners, so these ranges lean optimistic by about 1 dB. Every amplitude above is larger than any at which the transistors were run.

Some of the design's own margins are thinner than we aimed for, although every limit holds. The wider triode units spent part of the cold end's THD margin: THD at ff, -40 C and 3.6 V is -44.6 dB at FSEL = 0 and -46.6 dB at FSEL = 1 (crossings table), against -46.5 and -45.4 dB before. A tuning-loop start-up at ss, 85 C and 3.0 V takes 35.6 us, set by VTUNE's last approach. The PSRR fell from 72.6 to 52.8 dB at the worst of 30 samples, which we have not yet traced; it is still 17.8 dB inside the limit. The Q of each biquad in the filter is lower at FSEL = 1 than at FSEL = 0 and at the cold fast crossing than at the sign-off corners, because each triode device's channel acts as a distributed RC line whose phase lead grows as its overdrive shrinks (see the mode-ratio entry of `doc/failures.rst`).

## Ports

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V, shared with the MCU's I/O |
| INP, INN | input | differential input from a 1 kohm differential source, common mode VREF +- 50 mV for a gain within 0.1 dB |
| OUTP, OUTN | output | to the SAR ADC, common mode VREF |
| VREF | input | 1.6 V common-mode reference, high impedance |
| IBIAS | input | 10 uA sunk by the macro, from the MCU's bias |
| TRIM[4:0] | input | static trim code at AVDD levels, 1 = AVDD; a set bit raises fc |
| FSEL | input | static mode pin at AVDD levels: 0 gives fc = 5.00 MHz, 1 gives fc = 1.25 MHz with the same TRIM code; it may change while the filter runs |

Each output must see a constant 2 pF to AVSS, also while the ADC converts. That capacitance is part of the last integrator (node B2 has about 1.7 pF inside the macro, cap_cmim and wiring), so the ADC must not switch its sampling capacitor directly onto OUTP and OUTN. Without it, biquad 2 moves to about 7.2 MHz with a Q of about 1.9, and a reconnected capacitor that still holds the old sample disturbs the output for about 0.6 us.

## Layout

Biquad 2 is drawn in Magic by `layout/biquad2.tcl` from the kit's device generators: its four transconductors and the two stacked level shifters in one row, in the order X1, X2, the shifters, X3, XQ, and above them one array of unit cap_cmim for its four node capacitors. Each transconductor is six rows, each centred on the cell's axis (triode devices, degeneration resistors, tails with the control devices, the input pair, cascodes, loads from the bottom), so each s node runs only from the resistors' upper ends through the tails to the input pair. Every unit is a single-finger device or one rppd strip, and on each side the unit left on at FSEL = 1 sits among its three switched units so that they share a centroid, with a dummy at the centre and dummies at the ends. The P and N sides mirror each other about the axis, and the input pairs are common-centroid with end dummies. The capacitor array is 4 by 22 units inside a ring of dummies: node A a checkerboard of its P and N units in the outer columns, node B four quadrants in the middle, so every node's units pair up through the array's centre, and the two units that take node A to 37 a side stand side by side in the top row of the ring. TopMetal2 straps run down the gaps between the columns, one net a gap, so no strap passes over a plate of another net.

| Block | Box | Area | MIM plates | Active area | Extracted wiring |
|---|---|---|---|---|---|
| biquad 2 | 304.6 by 188.7 um (1.61 : 1) | 57,460 um2 | 16,240 um2 | 9,030 um2 | 2.86 pF |

The signoff configuration `signoff/zarvel_biquad.toml` holds it to zero DRC errors in the kit's KLayout deck, an LVS match, and its Q row on the extracted netlist, and every row of `signoff/zarvel.toml` runs with that extracted netlist in the filter. Its extraction puts about 0.39 pF of wiring on each A2 node (0.49 pF with the P-to-N coupling counted twice), 0.11 to 0.12 pF on each B2 node and 31 to 33 fF on each cell's s nodes. The leaf schematics' estimates for biquad 1 and the loops came from the earlier, looser layout.

![biquad 2](doc/biquad2_layout.png)

## Use

```
make sim        # every bench at the typical corner
make check      # the unit tests, then signoff run on signoff/zarvel_biquad.toml and signoff/zarvel.toml
```

`make corners` runs the benches at the slow and fast corners, `make mismatch` the PSRR, output common-mode and mode-ratio benches over 30 fixed-seed samples, and `make trim CORNER=ss` the production trim as a tester runs it (tt, ss or ff), which prints the code and fc in both modes. `make crossings` runs the shortest bench of each block and the distortion bench at the crossings of the ranges, in both modes, outside CI (results in `doc/crossings.rst`). `make model-check CORNER=slow` fits the Verilog-A model at one corner and compares its fc with the transistors' (see `doc/model.rst`), `make model-records` runs the records that are too long for CI on the model fitted at every corner, with one transistor two-tone run at tt (results in `doc/model_records.rst`), and `make datasheet` writes `doc/datasheet.rst` and its plots from the last `make check` and those records. `make netlist` writes the leaf netlists from the xschem schematics into `build/netlist/`. The benches start Newton from the operating points in `bench/nodeset.inc` (with the drawn biquad 2's inner nodes in `bench/nodeset_biquad2.inc`, for the benches that run its extracted netlist), which `make nodeset` writes from power-ups at every corner, crossing and trim point in both modes. It must be run again after a change to a circuit or to the layout, because a bench whose Newton fails stops with ngspice's error (the trim and model benches fall back to a power-up from zero, which takes about ten times longer). The nodesets also keep Newton out of the macro's second DC state. With no starting point, a DC solution of the macro can settle in a state in which tune_shift's output VT1 sits near AVSS and gm1 of biquad 1 is off, so the pass band is lost. A power-up from zero does not reach it, but a filter placed in it stays there, so a simulation of the macro, alone or inside a larger design, must start from a power-up or from these nodesets. `make layout` draws biquad 2 into `build/layout/biquad2.gds` and its picture `doc/biquad2_layout.png`, and `make extract` extracts it.

The project needs these tools, which come with the machine image: `signoff` (the sign-off command), ngspice 45 with the OSDI models of the kit, OpenVAF for the Verilog-A model, xschem, Magic, netgen and KLayout (with the klayout Python module in `$PYTHON_EXE` for the layout picture), and the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`. Python 3 with numpy, pytest and matplotlib runs the measurement code, the datasheet and the tests. `signoff` prints its verdict on its last line, and only SIGNOFF PASS is signed off. Were rows to stand in `signoff/pending`, the verdict would be SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: gm (the filter's transconductor), gm_master, level_shifter, error_amp, tuning_amp, tune_shift (gm1's gate lines in biquad 1), trim_string, string_select, mode_switch, tune_ref, bias, and the capacitors of each biquad and of the loops |
| `netlist/` | hand-written SPICE above the leaves: biquad1, biquad2, replica, master, and the top cell zarvel |
| `bench/` | ngspice testbenches, their common surroundings (`source.inc`), the table of trim codes per corner, the nodesets with the deck and configuration that write them, and the crossings configuration |
| `layout/` | the Magic script that draws biquad 2 from the kit's device generators, and the script of its picture |
| `model/` | the Verilog-A model of the filter |
| `zarvel/` | measurement, trim, loop-stability, model-fitting, records and datasheet code in Python |
| `tests/` | unit tests with known answers, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the filter, kind models, and the drawn biquad 2, kind analog), the locked limits and the open items |
| `doc/` | the datasheet and its plots, the model and its records, design review table, design failure notes, the crossings table and the layout picture |
