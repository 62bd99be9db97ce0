* zarvel gain of a 1 MHz tone with the input common mode off VREF

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

.param input_cm_delta=0.008 input_cm_segment=5u

* input common mode at VREF, then input_cm_delta below it, then input_cm_delta above it
vcm cm 0 pwl(0 {vref_volts} {input_cm_segment} {vref_volts}
+ {input_cm_segment + 10n} {vref_volts - input_cm_delta} {2*input_cm_segment} {vref_volts - input_cm_delta}
+ {2*input_cm_segment + 10n} {vref_volts + input_cm_delta})

* 1 MHz tone, 0.1 V peak differential
vinp sp cm sin(0 0.05 1meg)
vinn sn cm sin(0 -0.05 1meg)

.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
save sp sn outp outn
tran 2n 15u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
linearize vin vout
wrdata input_cm.txt vin vout
.endc
.end
