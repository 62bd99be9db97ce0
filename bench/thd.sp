* zarvel distortion at a fifth of fc and 0.6 Vppd output

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

* 1 MHz at FSEL = 0 and 250 kHz at FSEL = 1, with the step and the record in proportion
.param tone={fsel ? 250k : 1meg}
.csparam tone_step={fsel ? 8n : 2n}
.csparam tone_record={fsel ? 32u : 8u}

* 0.306 V peak differential for 0.6 Vppd out, since the gain at the tone is -0.17 dB
vinp sp 0 dc {vref_volts} sin({vref_volts} 0.153 {tone})
vinn sn 0 dc {vref_volts} sin({vref_volts} -0.153 {tone})

.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
save outp outn
tran $&tone_step $&tone_record 0 $&tone_step
let vout = v(outp) - v(outn)
linearize vout
wrdata thd.txt vout
.endc
.end
