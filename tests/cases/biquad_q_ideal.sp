* two ideal second-order sections of known Q for the biquad Q measurement

* series R and L into a shunt C, Q = sqrt(L/C)/R
.param cap=100p twopi=6.283185307179586
.param ind1={1/(pow(twopi*4.1meg, 2)*cap)} ind2={1/(pow(twopi*6.3meg, 2)*cap)}
.param res1={sqrt(ind1/cap)/0.5412} res2={sqrt(ind2/cap)/1.3066}

vin in 0 dc 0 ac 1

* section 1, Q 0.5412 at 4.1 MHz
r1 in m1 {res1}
l1 m1 b1 {ind1}
c1 b1 0 {cap}

* buffer with a gain of 2, which the low-frequency gain must divide out
e1 d1 0 b1 0 2

* section 2, Q 1.3066 at 6.3 MHz
r2 d1 m2 {res2}
l2 m2 out {ind2}
c2 out 0 {cap}

.control
ac dec 100 10k 100meg
let h_biquad1 = v(b1)/v(in)
let h_biquad2 = v(out)/v(b1)
.include ../../bench/biquad_q.inc
.endc
.end
