* zarvel supply rejection at a fifth of fc

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

.param ac_supply=1

* 1 MHz at FSEL = 0 and 250 kHz at FSEL = 1
.csparam ripple_tone={fsel ? 250k : 1meg}

vinp sp 0 dc {vref_volts}
vinn sn 0 dc {vref_volts}

.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
ac lin 1 $&ripple_tone $&ripple_tone
let out_ripple = mag(v(outp) - v(outn))
let psrr_db = -20*log10(out_ripple)
echo "psrr_db = $&psrr_db"
.endc
.end
