* zarvel supply rejection at a fifth of fc

.include ../netlist/zarvel.sp
.include source.inc

.param ac_supply=1

* 1 MHz at FSEL = 0 and 250 kHz at FSEL = 1
.csparam ripple_tone={fsel ? 250k : 1meg}

vinp sp 0 dc {vref_volts}
vinn sn 0 dc {vref_volts}

.control
set num_threads=1
* The operating point comes from a power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 $&power_step $&power_up 0
ac lin 1 $&ripple_tone $&ripple_tone
let out_ripple = mag(v(outp) - v(outn))
let psrr_db = -20*log10(out_ripple)
echo "psrr_db = $&psrr_db"
.endc
.end
