* zarvel whole filter with an in-band and an alias tone

.include ../netlist/zarvel.sp
.include source.inc

* 1 MHz and 20 MHz tones, 0.1 V peak differential each
vinp sp1 0 dc {vref_volts} sin({vref_volts} 0.05 1meg)
vinn sn1 0 dc {vref_volts} sin({vref_volts} -0.05 1meg)
vinp20 sp sp1 dc 0 sin(0 0.05 20meg)
vinn20 sn sn1 dc 0 sin(0 -0.05 20meg)

.control
set num_threads=1
* The operating point comes from a 20 us power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 10n 20u 0
save sp sn outp outn
tran 1n 10u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata tones.txt vin vout
.endc
.end
