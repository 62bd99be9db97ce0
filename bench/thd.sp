* zarvel distortion at 1 MHz and 0.6 Vppd output

.include ../netlist/zarvel.sp
.include source.inc

* 0.306 V peak differential for 0.6 Vppd out, since the gain at 1 MHz is -0.17 dB
vinp sp 0 dc {vref_volts} sin({vref_volts} 0.153 1meg)
vinn sn 0 dc {vref_volts} sin({vref_volts} -0.153 1meg)

.control
set num_threads=1
* The operating point comes from a 20 us power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 10n 20u 0
save outp outn
tran 2n 12u 0 2n
let vout = v(outp) - v(outn)
linearize vout
wrdata thd.txt vout
.endc
.end
