* transconductor with its output load

.subckt amp in out
G1 out 0 in 0 2m
Ro out 0 10k
Co out 0 1p
.ends amp
