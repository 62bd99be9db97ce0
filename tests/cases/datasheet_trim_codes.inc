* zarvel trim codes of the datasheet's stand-in run

.param code_tt=17 code_slow=27 code_fast=4
