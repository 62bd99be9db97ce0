* zarvel whole filter with an in-band and an alias tone, and the Q of each biquad

.include ../netlist/zarvel.sp
.include source.inc

* 1 MHz and 20 MHz tones, 0.1 V peak differential each
vinp sp1 0 dc {vref_volts} ac 0.5 sin({vref_volts} 0.05 1meg)
vinn sn1 0 dc {vref_volts} ac -0.5 sin({vref_volts} -0.05 1meg)
vinp20 sp sp1 dc 0 sin(0 0.05 20meg)
vinn20 sn sn1 dc 0 sin(0 -0.05 20meg)

.control
set num_threads=1
* The operating point comes from a 20 us power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 10n 20u 0
save sp sn inp inn xdut.b1p xdut.b1n outp outn

* Q of each biquad
ac dec 100 10k 100meg
let h_biquad1 = v(xdut.b1p, xdut.b1n)/v(inp, inn)
let h_biquad2 = v(outp, outn)/v(xdut.b1p, xdut.b1n)
.include biquad_q.inc

* tones
tran 1n 10u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata tones.txt vin vout
.endc
.end
