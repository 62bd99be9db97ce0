* zarvel two tones at 0.9 and 1.1 MHz, 0.3 Vppd each at the output

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

* Each tone is 0.153 V peak differential, half the thd bench's input, so each comes
* out at 0.3 Vppd and the two together reach the thd bench's 0.6 Vppd peak to peak.
* The window is one common period of 10 us (9 and 11 periods) after 8 us of settling.
vinp1 sp mp dc 0 sin(0 0.0765 0.9meg)
vinp2 mp 0 dc {vref_volts} sin({vref_volts} 0.0765 1.1meg)
vinn1 sn mn dc 0 sin(0 -0.0765 0.9meg)
vinn2 mn 0 dc {vref_volts} sin({vref_volts} -0.0765 1.1meg)

.control
set num_threads=1
* operating point by Newton alone from nodeset.inc, as in the thd bench
optran 1 0 0 0 0 0
save outp outn
tran 2n 18u 0 2n
let vout = v(outp) - v(outn)
linearize vout
wrdata two_tone.txt vout
.endc
.end
