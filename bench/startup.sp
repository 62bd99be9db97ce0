* zarvel start-up from zero for fast and slow supply ramps

.include ../netlist/zarvel.sp
.include source.inc

.param supply_start=0

vinp sp 0 {vref_volts}
vinn sn 0 {vref_volts}

.control
set num_threads=1
save xdut.xq1.ap xdut.xq1.an xdut.b1p xdut.b1n xdut.xq2.ap xdut.xq2.an outp outn xdut.r xdut.mp xdut.mn xdut.vtune avdd

alterparam ramp=1u
reset
tran 100n 50u uic
let cm_a1 = (v(xdut.xq1.ap) + v(xdut.xq1.an))/2
let cm_b1 = (v(xdut.b1p) + v(xdut.b1n))/2
let cm_a2 = (v(xdut.xq2.ap) + v(xdut.xq2.an))/2
let cm_b2 = (v(outp) + v(outn))/2
let cm_r = v(xdut.r)
let cm_m = (v(xdut.mp) + v(xdut.mn))/2
let vt = v(xdut.vtune)
linearize cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
wrdata startup_fast.txt cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt

alterparam ramp=100u
reset
tran 100n 150u uic
let cm_a1 = (v(xdut.xq1.ap) + v(xdut.xq1.an))/2
let cm_b1 = (v(xdut.b1p) + v(xdut.b1n))/2
let cm_a2 = (v(xdut.xq2.ap) + v(xdut.xq2.an))/2
let cm_b2 = (v(outp) + v(outn))/2
let cm_r = v(xdut.r)
let cm_m = (v(xdut.mp) + v(xdut.mn))/2
let vt = v(xdut.vtune)
linearize cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
wrdata startup_slow.txt cm_a1 cm_b1 cm_a2 cm_b2 cm_r cm_m vt
.endc
.end
