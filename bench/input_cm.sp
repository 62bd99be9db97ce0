* zarvel gain of a 1 MHz tone with the input common mode off VREF

.include ../netlist/zarvel.sp
.include source.inc

.param input_cm_delta=0.008 input_cm_side=0

* 1 MHz tone, 0.1 V peak differential, around VREF + input_cm_side * input_cm_delta
vinp sp 0 dc {vref_volts + input_cm_side*input_cm_delta} sin({vref_volts + input_cm_side*input_cm_delta} 0.05 1meg)
vinn sn 0 dc {vref_volts + input_cm_side*input_cm_delta} sin({vref_volts + input_cm_side*input_cm_delta} -0.05 1meg)

.control
set num_threads=1
* The operating point comes from a 20 us power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 10n 20u 0
save sp sn outp outn

* input common mode at VREF
tran 1n 6u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata input_cm_mid.txt vin vout

* VREF - input_cm_delta
alterparam input_cm_side=-1
reset
tran 1n 6u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata input_cm_low.txt vin vout

* VREF + input_cm_delta
alterparam input_cm_side=1
reset
tran 1n 6u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata input_cm_high.txt vin vout
.endc
.end
