* zarvel biquad 2, its Q from its own output over its input

.include ../netlist/zarvel.sp
.include source.inc

* Only biquad 2 is drawn, and signoff puts in its extracted netlist. The leaves of the
* rest of the filter come from their schematics, as in the filter's own benches.
.include ../build/netlist/gm.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/error_amp.spice
.include ../build/netlist/tuning_amp.spice
.include ../build/netlist/trim_string.spice
.include ../build/netlist/tune_ref.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/caps_biquad1.spice
.include ../build/netlist/caps_loop.spice

* differential AC drive through the 1 kohm source
vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

.control
set num_threads=1
* Newton's homotopies fail on the whole filter, so the operating point comes from a power-up.
optran 0 0 0 10n 20u 0
save xdut.b1p xdut.b1n outp outn

* Q is |H| where the phase of H crosses -90 degrees, over |H| at 10 kHz
ac dec 200 10k 100meg
let h = v(outp, outn)/v(xdut.b1p, xdut.b1n)
let phase = cph(h)*180/pi
let gain = mag(h)
meas ac f0 when phase=-90
meas ac peak find gain when phase=-90
meas ac low find gain at=10k
let q = peak/low
echo "q = $&q"
.endc
.end
