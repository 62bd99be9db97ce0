* zarvel replica common-mode loop

* A common-mode copy of an A node. The error amplifier moves VP, and with it
* the shift of every level shifter, until the replica node sits at VREF.
.subckt replica vref vp vcr r xd vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss
XD vref vref r r xd vcr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
XS r r r r xs vcr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
XL xs vcr vp vbn avdd avss level_shifter
XE vref r vp vbn vbn_hi avdd avss error_amp
.ends replica
