* zarvel master transconductor and tuning loop

.subckt master vref vp vtune trim0 trim1 trim2 trim3 trim4 fsel fselb vtune_hi vbn vbn_hi vbp vbp_hi
+ vbpc vbpc_hi vcasn avdd avss mp mn
* 0.2 V test voltage centred on VREF
XR vref p n vbn avdd avss tune_ref

* master cell into the trim string
XD p n mp mn xd vcm vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm_master

* R_T: four trim string copies on the same TRIM bits, copies 1 and 2 in parallel with 4 and 3
* at FSEL = 0 and all four in series at FSEL = 1. Both modes use every copy, so the copies'
* mismatch leaves R_T(FSEL = 1)/R_T(FSEL = 0) at 4 to first order, and with the tuning
* reference at 0.2 V in both modes one code serves both. Each copy keeps its 200 kohm tap
* across it, with the middle left open.
XT1 mp c1 open1 trim0 trim1 trim2 trim3 trim4 avss trim_string
XT2 c1 c2 open2 trim0 trim1 trim2 trim3 trim4 avss trim_string
XT3 c2 c3 open3 trim0 trim1 trim2 trim3 trim4 avss trim_string
XT4 c3 c4 open4 trim0 trim1 trim2 trim3 trim4 avss trim_string
XW c2 c4 mn c1 c2 ms fsel fselb avss mp string_select

* common-mode loop of the master outputs
* The sensing cell returns its current to the string's common-mode tap, not
* across the string, so it adds no differential load and Gm R_T = 1 holds.
XS mp mn ms ms xs vcm vtune vtune_hi vbn vbn_hi vbp vbp_hi vbpc vbpc_hi avdd avss gm
XL xs vcm vp vbn avdd avss level_shifter

* VTUNE moves until the string voltage equals the test voltage
XA mp mn p n vtune vbn vcasn avdd avss tuning_amp
.ends master
