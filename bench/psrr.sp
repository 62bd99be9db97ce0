* zarvel supply rejection at 1 MHz

.include ../netlist/zarvel.sp
.include source.inc
.lib cornerMOShv.lib mos_tt_mismatch

.param ac_supply=1

vinp sp 0 dc {vref_volts}
vinn sn 0 dc {vref_volts}

.control
set num_threads=1
* The operating point comes from a 20 us power-up from zero, since Newton's
* own homotopies fail on this circuit (several high-gain loops in one op).
optran 0 0 0 10n 20u 0
ac dec 20 100k 10meg
let ripple = mag(v(outp) - v(outn))
meas ac out_ripple find ripple at=1meg
let psrr_db = -20*log10(out_ripple)
echo "psrr_db = $&psrr_db"
.endc
.end
