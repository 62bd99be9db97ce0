* zarvel whole filter, gain of an in-band and an alias tone, and the Q of each biquad

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

* in-band and alias tones, a quarter of the frequency at FSEL = 1
.csparam tone_passband={fsel ? 250k : 1meg}
.csparam tone_alias={fsel ? 5meg : 20meg}

vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
save sp sn inp inn xdut.b1p xdut.b1n outp outn

* One AC sweep serves both figures, because each analysis starts with its own power-up.
ac dec 100 10k 100meg

* Q of each biquad
let h_biquad1 = v(xdut.b1p, xdut.b1n)/v(inp, inn)
let h_biquad2 = v(outp, outn)/v(xdut.b1p, xdut.b1n)
.include biquad_q.inc

* gain of each tone, input to output
let gain_filter = mag(v(outp, outn)/v(sp, sn))
meas ac gain_passband find gain_filter at=$&tone_passband
meas ac gain_alias find gain_filter at=$&tone_alias
let passband_gain_db = 20*log10(gain_passband)
let alias_rejection_db = 20*log10(gain_passband/gain_alias)
echo "passband_gain_db = $&passband_gain_db"
echo "alias_rejection_db = $&alias_rejection_db"
.endc
.end
