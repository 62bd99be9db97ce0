* zarvel master transconductor and tuning loop

.subckt master vref vp vtune trim0 trim1 trim2 trim3 trim4 vbn vbp vbpc vcasn avdd avss mp mn
* 0.2 V test voltage centred on VREF
XR vref p n vbn avdd avss tune_ref

* master cell into the trim string
XD p n mp mn xd vcm vtune vbn vbp vbpc avdd avss gm
XT mp mn ms trim0 trim1 trim2 trim3 trim4 avss trim_string

* common-mode loop of the master outputs
* The sensing cell returns its current to the string's common-mode tap, not
* across the string, so it adds no differential load and Gm R_T = 1 holds.
XS mp mn ms ms xs vcm vtune vbn vbp vbpc avdd avss gm
XL xs vcm vp vbn avdd avss level_shifter

* VTUNE moves until the string voltage equals the test voltage
XA mp mn p n vtune vbn vcasn avdd avss tuning_amp
.ends master
