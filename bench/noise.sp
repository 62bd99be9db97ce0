* zarvel output noise from 1 kHz to 10 MHz

.include ../netlist/zarvel.sp
.include source.inc

vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

* KLU stays off, since it breaks .noise
.control
set num_threads=1
* The operating point comes from a power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 $&power_step $&power_up 0
noise v(outp,outn) vinp dec 20 1k 10meg
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
