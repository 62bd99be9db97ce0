# zarvel

zarvel is a hard-macro anti-alias filter for the SAR ADC of a mixed-signal microcontroller. It is a fully differential fourth-order Butterworth gm-C low-pass on IHP SG13G2 (sg13_hv MOS, rppd resistors, cap_cmim capacitors), whose 5.00 MHz corner is set by a 5-bit production trim on static pins. It runs from AVDD of 3.0 to 3.6 V over -40 to 85 C.

Its common-mode feedback has no high-gain amplifier in the node loops. Each node's common mode is sensed at the common-source node X of a transconductor that is already part of the filter, and a pMOS-then-nMOS source-follower level shifter carries V(X) up to the gate of that node's tail control transistors. A replica loop moves the shift of every level shifter through VP, so the output common mode holds at VREF = 1.6 V over process and temperature.

```
              +------------- biquad 1 -------------+   +------------- biquad 2 -------------+
 INP/INN ---->| gm1 -> node A1 -> gm3 -> node B1 --+-->| gm1 -> node A2 -> gm3 -> node B2 --+----> OUTP/OUTN
 (1 kohm)     |  gmQ on A1, gm2 from B1 to A1      |   |  gmQ on A2, gm2 from B2 to A2      |      2 pF ADC per side
              |  one level shifter per node        |   |  one level shifter per node        |
              +------------------------------------+   +------------------------------------+
   VREF ---> replica CM loop (5T error amplifier) --- VP, VCMR --> every level shifter, every gm2 tail
   IBIAS --> bias --- VBN, VBP, VBPC, VCASN ---------------> every transconductor, shifter, amplifier
   TRIM[4:0] -> trim string -> master transconductor and tuning amplifier --- VTUNE ---> every transconductor
```

## Results

Every figure below comes from the schematic (xschem leaf cells with estimated wire loads, hand-written SPICE above them), simulated by the sign-off run named below the table. Nothing is extracted from a layout yet, and the Verilog-A model does not exist yet. Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| fc after trim, 27 C and 3.3 V | 4.85 to 5.15 MHz | 4.98 (code 15) | 4.96 (code 25) | 5.00 (code 1) | met |
| fc with the code held, 3.0 to 3.6 V, -40 to 85 C | 4.60 to 5.40 MHz | 4.86 to 5.05 | 4.62 to 5.03 | 4.91 to 5.05 | met |
| differential PSRR at 1 MHz, worst of 30 samples | at least 35 dB | 66.7 | | | met |
| output common mode from VREF | at most 40 mV | 0.92 | 1.27 | 0.61 | met |
| THD at 1 MHz, 0.6 Vppd | at most -42 dB | -42.7 | -40.7 | -39.6 | open |
| output noise, 1 kHz to 10 MHz | at most 350 uVrms | 210 | 178 | 243 | met |
| AVDD current | at most 2 mA at tt | 1.54 | 1.58 | 1.53 | met |
| gain of a 1 MHz tone | -0.5 to 0.5 dB at tt | 0.02 | 0.02 | 0.02 | met |
| 20 MHz tone below a 1 MHz tone | at least 35 dB | 49.4 | 49.4 | 49.5 | met |
| phase margin, node CM loops, worst | at least 55 deg | 86.5 | 86.9 | 85.9 | met |
| phase margin, replica loop | at least 55 deg | 81.6 | 81.3 | 82.0 | met |
| phase margin, tuning loop | at least 55 deg | 87.3 | 87.2 | 88.7 | met |
| start-up to settled, 1 us and 100 us ramps | at most 50 us | 3.4 to 4.1 | | | met |
| model fc against transistors | at most 2 % | | | | not built |

The run is `signoff run signoff/zarvel.toml -j 8` from `make check`, in `.ci/run` on a clean clone of commit fa17f6e (9.5 minutes on 8 cores). The held fc lists the least and greatest of the four points at each corner, and the slow corner's 4.62 MHz at 85 C and 3.0 V sits close to its limit. Start-up is the worst of the three corners. The stretch rows give -39.6 dB of THD against -50 dB (missed) and 66.7 dB of PSRR against 45 dB (met).

## Ports

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V, shared with the MCU's I/O |
| INP, INN | input | differential input, common mode VREF +- 0.1 V, from a 1 kohm differential source |
| OUTP, OUTN | output | to the SAR ADC, common mode VREF |
| VREF | input | 1.6 V common-mode reference, high impedance |
| IBIAS | input | 10 uA sunk by the macro, from the MCU's bias |
| TRIM[4:0] | input | static trim code at AVDD levels, 1 = AVDD; a set bit raises fc |

Each output must see a constant 2 pF to AVSS, also while the ADC converts. That capacitance is part of the last integrator (node B2 has 1.7 pF inside the macro), so the ADC must not switch its sampling capacitor directly onto OUTP and OUTN. Without it, biquad 2 moves to about 7.2 MHz with a Q of about 1.9, and a reconnected capacitor that still holds the old sample disturbs the output for about 0.6 us.

## Use

```
make sim        # every bench at the typical corner
make check      # the unit tests, then signoff run on signoff/zarvel.toml
```

`make corners` runs the benches at the slow and fast corners, `make mismatch` the PSRR bench over 30 fixed-seed samples, and `make trim CORNER=ss` the production trim as a tester runs it (tt, ss or ff). `make netlist` writes the leaf netlists from the xschem schematics into `build/netlist/`.

The project needs these tools, which come with the machine image: `signoff` (the sign-off command), ngspice 45 with the OSDI models of the kit, xschem, and the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`. Python 3 with numpy and pytest runs the measurement code and its tests. `signoff` prints its verdict on its last line, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: gm, level_shifter, error_amp, tuning_amp, trim_string, tune_ref, bias, and the capacitors of each biquad and of the loops |
| `netlist/` | hand-written SPICE above the leaves: biquad1, biquad2, replica, master, and the top cell zarvel |
| `bench/` | ngspice testbenches, their common surroundings (`source.inc`) and the table of trim codes per corner |
| `zarvel/` | measurement, trim and loop-stability code in Python |
| `tests/` | unit tests with known answers, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review table and design failure notes |
