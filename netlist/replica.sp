* zarvel replica common-mode loop

* A common-mode copy of an A node. The error amplifier moves VP, and with it
* the shift of every level shifter, until the replica node sits at VREF.
.subckt replica vref vp vcr r vtune vbn vbp vbpc avdd avss
XD vref vref r r xd vcr vtune vbn vbp vbpc avdd avss gm
XS r r r r xs vcr vtune vbn vbp vbpc avdd avss gm
XL xs vcr vp vbn avdd avss level_shifter
XE vref r vp vbn avdd avss error_amp
.ends replica
