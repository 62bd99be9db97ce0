* two-pole loop with a known return ratio

.include amp.sp

.subckt toy
XA y d amp
Rl d 0 20k
Cl d 0 2p
E1 y1 0 d 0 1
R2 y1 y 1k
C2 y 0 10p
.ends toy
