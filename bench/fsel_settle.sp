* zarvel settling after FSEL changes, both ways

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

.param fsel_toggle=1 fsel_time=1u

vinp sp 0 {vref_volts}
vinn sn 0 {vref_volts}

.control
set num_threads=1
* Newton alone from nodeset.inc in both modes; make nodeset writes it again when it fails
save xdut.xq1.ap xdut.xq1.an xdut.b1p xdut.b1n xdut.xq2.ap xdut.xq2.an outp outn xdut.r xdut.mp xdut.mn xdut.vtune

* FSEL from 0 to 1, from a power-up at FSEL = 0
alterparam fsel=0
reset
optran 1 0 0 0 0 0
tran 50n 61u
let cm_a1 = (v(xdut.xq1.ap) + v(xdut.xq1.an))/2
let cm_b1 = (v(xdut.b1p) + v(xdut.b1n))/2
let cm_a2 = (v(xdut.xq2.ap) + v(xdut.xq2.an))/2
let cm_b2 = (v(outp) + v(outn))/2
let cm_r = v(xdut.r)
let cm_m = (v(xdut.mp) + v(xdut.mn))/2
let vt = v(xdut.vtune)
linearize cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
wrdata fsel_rise.txt cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt

* FSEL from 1 to 0, from a power-up at FSEL = 1
alterparam fsel=1
reset
optran 1 0 0 0 0 0
tran 50n 61u
let cm_a1 = (v(xdut.xq1.ap) + v(xdut.xq1.an))/2
let cm_b1 = (v(xdut.b1p) + v(xdut.b1n))/2
let cm_a2 = (v(xdut.xq2.ap) + v(xdut.xq2.an))/2
let cm_b2 = (v(outp) + v(outn))/2
let cm_r = v(xdut.r)
let cm_m = (v(xdut.mp) + v(xdut.mn))/2
let vt = v(xdut.vtune)
linearize cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
wrdata fsel_fall.txt cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
.endc
.end
