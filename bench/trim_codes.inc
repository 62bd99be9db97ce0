* zarvel trim codes, as the production trim sets them at each corner

* Every bench runs at the code that the part ships with. The corners are told
* apart by their capacitor corner (typ at tt, wcs at slow, bcs at fast).
.param code_tt=17 code_slow=27 code_fast=5
.param trim_code={cap_carea > 1.6e-15 ? code_slow : (cap_carea < 1.4e-15 ? code_fast : code_tt)}
