* zarvel biquad 1, Q 0.5412

.subckt biquad1 inp inn bp bn x1 vt1 vt1_hi vp vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss
* integrators
* gm1 alone sees the input common mode, so its triode gates have lines of their own
X1 inp inn ap an x1 vca vt1 vt1_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
XQ ap an an ap xq vca vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
X2 bp bn an ap x2 vcmr vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
X3 ap an bp bn x3 vcb vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm

* node A sensed at its own damping cell, node B at gm2 whose tail is fixed
XLA xq vca vp vbn avdd avss level_shifter
XLB x2 vcb vp vbn avdd avss level_shifter

XC ap an bp bn avss caps_biquad1
.ends biquad1
