* zarvel biquad 2, Q 1.3066

.subckt biquad2 inp inn bp bn vp vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss
* integrators
X1 inp inn ap an x1 vca vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
XQ ap an an ap xq vca vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
X2 bp bn an ap x2 vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
X3 ap an bp bn x3 vcb vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm

* node A sensed at its own damping cell, node B at gm2 whose tail is fixed
XLA xq vca vp vbn avdd avss level_shifter
XLB x2 vcb vp vbn avdd avss level_shifter

XC ap an bp bn avss caps_biquad2
.ends biquad2
