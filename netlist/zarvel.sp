* zarvel anti-alias filter, top level

.include biquad1.sp
.include biquad2.sp
.include replica.sp
.include master.sp

.subckt zarvel inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 fsel avdd avss
XB ibias vbp vbpc vcasn avdd avss bias

* FSEL = 1 turns off three of every four triode, load, cascode and tail units
XF fsel fselb vtune vtune_hi ibias vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss mode_switch

* filter
XQ1 inp inn b1p b1n x1 vt1 vt1_hi vp vcmr vtune vtune_hi ibias vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss biquad1
XQ2 b1p b1n outp outn vp vcmr vtune vtune_hi ibias vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss biquad2

* loops shared by every cell
XR vref vp vcmr r xd vtune vtune_hi ibias vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss replica
XM vref vp vtune trim0 trim1 trim2 trim3 trim4 fsel fselb vtune_hi ibias vbn_hi vbp vbp_hi vbpc vbpc_hi
+ vcasn avdd avss mp mn master
XC r vp vtune mp mn avss avdd caps_loop

* gm1's triode gates follow VTUNE + 1.25 (V(X1) - V(XD)), so its Gm holds when the input
* common mode moves X1. XD is X of the replica's driver, whose inputs sit at VREF.
XS x1 xd vtune vt1 vt1 vt1_hi fsel ibias vbp avdd avss tune_shift
.ends zarvel
