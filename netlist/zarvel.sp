* zarvel anti-alias filter, top level

.include biquad1.sp
.include biquad2.sp
.include replica.sp
.include master.sp

.subckt zarvel inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 avdd avss
XB ibias vbp vbpc vcasn avdd avss bias

* filter
XQ1 inp inn b1p b1n vp vcmr vtune ibias vbp vbpc avdd avss biquad1
XQ2 b1p b1n outp outn vp vcmr vtune ibias vbp vbpc avdd avss biquad2

* loops shared by every cell
XR vref vp vcmr r vtune ibias vbp vbpc avdd avss replica
XM vref vp vtune trim0 trim1 trim2 trim3 trim4 ibias vbp vbpc vcasn avdd avss mp mn master
XC r vp vtune mp mn avss avdd caps_loop
.ends zarvel
