v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed segment, sets the
low end of the trim range} 560 -355 0 0 0.22 0.22 {}
T {16 LSB segment, length net of
contact and switch resistance} 560 -195 0 0 0.22 0.22 {}
T {8 LSB segment, length net of
contact and switch resistance} 560 -35 0 0 0.22 0.22 {}
T {4 LSB segment, length net of
contact and switch resistance} 560 125 0 0 0.22 0.22 {}
T {2 LSB segment, length net of
contact and switch resistance} 560 285 0 0 0.22 0.22 {}
T {LSB segment, length net of
contact and switch resistance} 560 445 0 0 0.22 0.22 {}
T {same switch as S0} -150 -165 0 0 0.22 0.22 {}
T {same switch as S0} -150 -5 0 0 0.22 0.22 {}
T {same switch as S0} -150 155 0 0 0.22 0.22 {}
T {same switch as S0} -150 315 0 0 0.22 0.22 {}
T {switch, 160u/0.45u keeps
on-resistance a small part
of the LSB step} -130 475 0 0 0.22 0.22 {}
T {common-mode tap, 100 kohm
large against the string} 1020 -115 0 0 0.22 0.22 {}
T {matched to K1} 1020 205 0 0 0.22 0.22 {}
T {CW1 to CW7: estimated wire loads} -100 700 0 0 0.22 0.22 {layer=8}
N -100 -420 300 -420 {lab=a}
N 300 -420 480 -420 {lab=a}
N 480 -420 900 -420 {lab=a}
N 300 -420 300 -370 {lab=a}
N 900 -420 900 -130 {lab=a}
N 300 -310 300 -260 {lab=n5}
N 100 -260 300 -260 {lab=n5}
N 300 -260 480 -260 {lab=n5}
N 100 -260 100 -210 {lab=n5}
N 300 -260 300 -210 {lab=n5}
N -60 -180 60 -180 {lab=trim4}
N 100 -180 210 -180 {lab=avss}
N 100 -150 100 -100 {lab=n4}
N 300 -150 300 -100 {lab=n4}
N 100 -100 300 -100 {lab=n4}
N 300 -100 480 -100 {lab=n4}
N 100 -100 100 -50 {lab=n4}
N 300 -100 300 -50 {lab=n4}
N -60 -20 60 -20 {lab=trim3}
N 100 -20 210 -20 {lab=avss}
N 100 10 100 60 {lab=n3}
N 300 10 300 60 {lab=n3}
N 100 60 300 60 {lab=n3}
N 300 60 480 60 {lab=n3}
N 100 60 100 110 {lab=n3}
N 300 60 300 110 {lab=n3}
N -60 140 60 140 {lab=trim2}
N 100 140 210 140 {lab=avss}
N 100 170 100 220 {lab=n2}
N 300 170 300 220 {lab=n2}
N 100 220 300 220 {lab=n2}
N 300 220 480 220 {lab=n2}
N 100 220 100 270 {lab=n2}
N 300 220 300 270 {lab=n2}
N -60 300 60 300 {lab=trim1}
N 100 300 210 300 {lab=avss}
N 100 330 100 380 {lab=n1}
N 300 330 300 380 {lab=n1}
N 100 380 300 380 {lab=n1}
N 300 380 480 380 {lab=n1}
N 100 380 100 430 {lab=n1}
N 300 380 300 430 {lab=n1}
N -60 460 60 460 {lab=trim0}
N 100 460 210 460 {lab=avss}
N 100 490 100 540 {lab=b}
N 300 490 300 540 {lab=b}
N -100 540 100 540 {lab=b}
N 100 540 300 540 {lab=b}
N 300 540 480 540 {lab=b}
N 480 540 900 540 {lab=b}
N 900 250 900 540 {lab=b}
N 900 -70 900 60 {lab=mid}
N 900 60 900 190 {lab=mid}
N 900 60 1000 60 {lab=mid}
C {devices/iopin.sym} -100 -420 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -100 540 0 1 {name=p2 lab=b}
C {devices/iopin.sym} 1000 60 0 0 {name=p3 lab=mid}
C {devices/ipin.sym} -60 460 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -60 300 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -60 140 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -60 -20 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -60 -180 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -100 640 0 1 {name=p9 lab=avss}
C {sg13g2_pr/rppd.sym} 300 -340 0 0 {name=R5
w=1u
l=39.07u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -180 0 0 {name=R4
w=1u
l=15.54u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -180 0 0 {name=S4
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 -20 0 0 {name=R3
w=1u
l=7.68u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -20 0 0 {name=S3
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 140 0 0 {name=R2
w=1u
l=3.75u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 140 0 0 {name=S2
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1
w=1u
l=1.79u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 300 0 0 {name=S1
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 460 0 0 {name=R0
w=1u
l=0.81u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 460 0 0 {name=S0
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=K1
w=0.5u
l=190u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=K2
w=0.5u
l=190u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cpara.sym} 480 410 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 250 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 90 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 -70 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 -230 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 -390 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 570 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -180 0 1 {name=l1 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 210 -20 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 210 140 0 1 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 210 300 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 210 460 0 1 {name=l5 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 440 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 280 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 120 0 1 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l9 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 600 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 200 -260 0 0 {name=l13 sig_type=std_logic lab=n5}
C {devices/lab_wire.sym} 200 -100 0 0 {name=l14 sig_type=std_logic lab=n4}
C {devices/lab_wire.sym} 200 60 0 0 {name=l15 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 200 220 0 0 {name=l16 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 200 380 0 0 {name=l17 sig_type=std_logic lab=n1}
