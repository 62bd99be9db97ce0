v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FSEL = 0: copies 1 and 2 in parallel with 4
and 3, so R_T is the copies' mean to first order
and the mode ratio carries none of their mismatch;
160u/0.45u like the trim switches} -20 -300 0 0 0.22 0.22 {}
T {centring resistor, 53 ohm in series with R_T at
FSEL = 0 only: about 0.42 % of R_T at the typical code
lifts the mode ratio to zero at tt; rppd like the string,
so it follows R_T over temperature and corner} 130 20 0 0 0.22 0.22 {}
T {FSEL = 1: all four copies in series;
30u sets its on-resistance to S2's plus
four times S0's, so the mode ratio stays 4} 240 -340 0 0 0.22 0.22 {}
T {FSEL = 0: closes copies 4 and 3
back onto the master's positive
output, half the current of S0} 440 -260 0 0 0.22 0.22 {}
T {common-mode tap: the middle of copies 1 and 2
at FSEL = 0, the chain's centre at FSEL = 1, so
the sensing cell's current splits evenly in both modes} 620 -260 0 0 0.22 0.22 {}
N 100 -160 100 -130 {lab=a}
N 300 -160 300 -130 {lab=d}
N 300 -160 500 -160 {lab=d}
N 500 -160 500 -130 {lab=d}
N 500 -70 500 -40 {lab=e}
N 500 -100 540 -100 {lab=avss}
N 420 -100 460 -100 {lab=fselb}
N 100 -70 100 -40 {lab=sc}
N 100 20 100 40 {lab=b}
N 300 -70 300 40 {lab=b}
N 100 40 300 40 {lab=b}
N 0 40 100 40 {lab=b}
N 100 -100 140 -100 {lab=avss}
N 300 -100 340 -100 {lab=avss}
N 20 -100 60 -100 {lab=fselb}
N 220 -100 260 -100 {lab=fsel}
N 700 -160 700 -130 {lab=tap}
N 900 -160 900 -130 {lab=centre}
N 700 -70 700 -20 {lab=mid}
N 900 -70 900 -20 {lab=mid}
N 700 -20 900 -20 {lab=mid}
N 900 -20 1000 -20 {lab=mid}
N 700 -100 740 -100 {lab=avss}
N 900 -100 940 -100 {lab=avss}
N 620 -100 660 -100 {lab=fselb}
N 820 -100 860 -100 {lab=fsel}
C {devices/iopin.sym} 100 -160 3 0 {name=p1 lab=a}
C {devices/iopin.sym} 300 -160 3 0 {name=p2 lab=d}
C {devices/iopin.sym} 0 40 0 1 {name=p3 lab=b}
C {devices/iopin.sym} 700 -160 3 0 {name=p4 lab=tap}
C {devices/iopin.sym} 900 -160 3 0 {name=p5 lab=centre}
C {devices/iopin.sym} 1000 -20 0 0 {name=p6 lab=mid}
C {devices/ipin.sym} -100 60 0 0 {name=p7 lab=fsel}
C {devices/ipin.sym} -100 100 0 0 {name=p8 lab=fselb}
C {devices/iopin.sym} -100 140 0 1 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -100 0 0 {name=S0
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -100 0 0 {name=S1
w=30u
l=0.45u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -100 0 0 {name=T0
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -100 0 0 {name=T1
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l1 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 sig_type=std_logic lab=fselb}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l5 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l7 sig_type=std_logic lab=fselb}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l8 sig_type=std_logic lab=fsel}
C {devices/iopin.sym} 500 -40 1 0 {name=p10 lab=e}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -100 0 0 {name=S2
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l9 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l10 sig_type=std_logic lab=fselb}
C {sg13g2_pr/rppd.sym} 100 -10 0 0 {name=RC
w=6u
l=0.96u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
