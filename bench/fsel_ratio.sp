* zarvel ratio of fc between the two FSEL settings

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

.control
set num_threads=1
* Newton alone from nodeset.inc in both modes; make nodeset writes it again when it fails
save sp sn outp outn

* FSEL = 0
alterparam fsel=0
reset
optran 1 0 0 0 0 0
ac dec 100 10k 20meg
let response = v(outp, outn)/v(sp, sn)
wrdata response_fsel0.txt response

* FSEL = 1
alterparam fsel=1
reset
optran 1 0 0 0 0 0
ac dec 100 10k 20meg
let response = v(outp, outn)/v(sp, sn)
wrdata response_fsel1.txt response
.endc
.end
