* a first-order section, whose phase never reaches -90 degrees, ahead of an ideal second-order one

.param cap=100p twopi=6.283185307179586
.param ind2={1/(pow(twopi*6.3meg, 2)*cap)}
.param res2={sqrt(ind2/cap)/1.3066}

vin in 0 dc 0 ac 1

* section 1, a pole at 5 MHz
r1 in b1 {1/(twopi*5meg*cap)}
c1 b1 0 {cap}

e1 d1 0 b1 0 1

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
