v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {fixed segment, sets the
low end of the trim range} 290 -210 0 0 0.22 0.22 {}
T {16 LSB segment, length net of
contact and switch resistance} 290 90 0 0 0.22 0.22 {}
T {same switch as S0} -70 90 0 0 0.22 0.22 {}
T {8 LSB segment, length net of
contact and switch resistance} 290 390 0 0 0.22 0.22 {}
T {same switch as S0} -70 390 0 0 0.22 0.22 {}
T {4 LSB segment, length net of
contact and switch resistance} 290 690 0 0 0.22 0.22 {}
T {same switch as S0} -70 690 0 0 0.22 0.22 {}
T {2 LSB segment, length net of
contact and switch resistance} 290 990 0 0 0.22 0.22 {}
T {same switch as S0} -70 990 0 0 0.22 0.22 {}
T {LSB segment, length net of
contact and switch resistance} 290 1290 0 0 0.22 0.22 {}
T {switch, 160u/0.45u keeps on-resistance
a small part of the LSB step} -70 1290 0 0 0.22 0.22 {}
T {common-mode tap, 100 kohm
large against the string} 1010 -210 0 0 0.22 0.22 {}
T {matched to K1} 1010 90 0 0 0.22 0.22 {}
T {estimated wire load} -440 1410 0 0 0.3 0.3 {layer=8}
N 360 -330 360 -350 {lab=a}
N 360 -270 360 -230 {lab=n5}
N 360 -30 360 -50 {lab=n5}
N 360 30 360 70 {lab=n4}
N 20 -30 20 -50 {lab=n5}
N 20 30 20 70 {lab=n4}
N -20 0 -60 0 {lab=trim4}
N 20 0 100 0 {lab=avss}
N 360 270 360 250 {lab=n4}
N 360 330 360 370 {lab=n3}
N 20 270 20 250 {lab=n4}
N 20 330 20 370 {lab=n3}
N -20 300 -60 300 {lab=trim3}
N 20 300 100 300 {lab=avss}
N 360 570 360 550 {lab=n3}
N 360 630 360 670 {lab=n2}
N 20 570 20 550 {lab=n3}
N 20 630 20 670 {lab=n2}
N -20 600 -60 600 {lab=trim2}
N 20 600 100 600 {lab=avss}
N 360 870 360 850 {lab=n2}
N 360 930 360 970 {lab=n1}
N 20 870 20 850 {lab=n2}
N 20 930 20 970 {lab=n1}
N -20 900 -60 900 {lab=trim1}
N 20 900 100 900 {lab=avss}
N 360 1170 360 1150 {lab=n1}
N 360 1230 360 1270 {lab=b}
N 20 1170 20 1150 {lab=n1}
N 20 1230 20 1270 {lab=b}
N -20 1200 -60 1200 {lab=trim0}
N 20 1200 100 1200 {lab=avss}
N 1080 -330 1080 -350 {lab=a}
N 1080 -270 1080 -230 {lab=mid}
N 1080 -30 1080 -50 {lab=mid}
N 1080 30 1080 70 {lab=b}
N -400 1510 -400 1490 {lab=n1}
N -400 1570 -400 1610 {lab=avss}
N -260 1510 -260 1490 {lab=n2}
N -260 1570 -260 1610 {lab=avss}
N -120 1510 -120 1490 {lab=n3}
N -120 1570 -120 1610 {lab=avss}
N 20 1510 20 1490 {lab=n4}
N 20 1570 20 1610 {lab=avss}
N 160 1510 160 1490 {lab=n5}
N 160 1570 160 1610 {lab=avss}
N 300 1510 300 1490 {lab=a}
N 300 1570 300 1610 {lab=avss}
N 440 1510 440 1490 {lab=b}
N 440 1570 440 1610 {lab=avss}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=mid}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=avss}
C {sg13g2_pr/rppd.sym} 360 -300 0 0 {name=R5
w=1u
l=39.07u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R4
w=1u
l=15.54u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=S4
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=R3
w=1u
l=7.68u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=S3
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=R2
w=1u
l=3.75u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=S2
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 360 900 0 0 {name=R1
w=1u
l=1.79u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=S1
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=R0
w=1u
l=0.81u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=S0
w=160u
l=0.45u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1080 -300 0 0 {name=K1
w=0.5u
l=190u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=K2
w=0.5u
l=190u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cpara.sym} -400 1540 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 1540 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 1540 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 20 1540 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 160 1540 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 300 1540 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 440 1540 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l2 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l3 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 360 70 0 1 {name=l4 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 360 250 0 1 {name=l9 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 360 370 0 1 {name=l10 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 370 0 1 {name=l12 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -60 300 0 0 {name=l13 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 100 300 0 1 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 360 550 0 1 {name=l15 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 360 670 0 1 {name=l16 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l17 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -60 600 0 0 {name=l19 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 100 600 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 360 850 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 360 970 0 1 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l23 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 970 0 1 {name=l24 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -60 900 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 100 900 0 1 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 360 1150 0 1 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l28 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l31 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1080 -350 0 1 {name=l33 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l36 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -400 1490 0 1 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -400 1610 0 1 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 1490 0 1 {name=l39 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -260 1610 0 1 {name=l40 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 1490 0 1 {name=l41 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -120 1610 0 1 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l43 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l44 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 160 1490 0 1 {name=l45 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 160 1610 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 1490 0 1 {name=l47 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l48 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 440 1490 0 1 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 1610 0 1 {name=l50 sig_type=std_logic lab=avss}
