* zarvel output noise from 1 kHz to 10 MHz

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

* KLU stays off, since it breaks .noise
.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
noise v(outp,outn) vinp dec 20 1k 10meg
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
