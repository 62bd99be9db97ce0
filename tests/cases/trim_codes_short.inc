* zarvel trim codes, as the production trim sets them at each corner

.param code_tt=15 code_slow=27
.param trim_code={cap_carea > 1.6e-15 ? code_slow : code_tt}
