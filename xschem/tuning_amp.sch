v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {plain mirror, low Vdsat so VTUNE
reaches 2.8 V at AVDD 3.0 V
long L for gain} -70 -210 0 0 0.22 0.22 {}
T {matched to M7} 1010 -210 0 0 0.22 0.22 {}
T {cascode on VCASN, lifts the
loop gain near 50} -70 90 0 0 0.22 0.22 {}
T {matched to M5} 1010 90 0 0 0.22 0.22 {}
T {master pair, 5 uA tail
W/L 1 keeps it linear at 0.2 V} -70 390 0 0 0.22 0.22 {}
T {matched to M1} 290 390 0 0 0.22 0.22 {}
T {reference pair, same size
as the master pair} 650 390 0 0 0.22 0.22 {}
T {matched to M3} 1010 390 0 0 0.22 0.22 {}
T {tail, half the bias diode, 5 uA} 110 690 0 0 0.22 0.22 {}
T {matched to M11} 830 690 0 0 0.22 0.22 {}
T {estimated wire load} -440 810 0 0 0.3 0.3 {layer=8}
N 20 -330 20 -350 {lab=avdd}
N 20 -270 20 -230 {lab=dl}
N -20 -300 -60 -300 {lab=dl}
N 20 -300 100 -300 {lab=avdd}
N 1100 -330 1100 -350 {lab=avdd}
N 1100 -270 1100 -230 {lab=out}
N 1060 -300 1020 -300 {lab=dl}
N 1100 -300 1180 -300 {lab=avdd}
N 20 -30 20 -50 {lab=dl}
N 20 30 20 70 {lab=d1}
N -20 0 -60 0 {lab=vcasn}
N 20 0 100 0 {lab=avss}
N 1100 -30 1100 -50 {lab=out}
N 1100 30 1100 70 {lab=d2}
N 1060 0 1020 0 {lab=vcasn}
N 1100 0 1180 0 {lab=avss}
N 20 270 20 250 {lab=d1}
N 20 330 20 370 {lab=t1}
N -20 300 -60 300 {lab=mn}
N 20 300 100 300 {lab=avss}
N 380 270 380 250 {lab=d2}
N 380 330 380 370 {lab=t1}
N 340 300 300 300 {lab=mp}
N 380 300 460 300 {lab=avss}
N 740 270 740 250 {lab=d1}
N 740 330 740 370 {lab=t2}
N 700 300 660 300 {lab=rp}
N 740 300 820 300 {lab=avss}
N 1100 270 1100 250 {lab=d2}
N 1100 330 1100 370 {lab=t2}
N 1060 300 1020 300 {lab=rn}
N 1100 300 1180 300 {lab=avss}
N 200 570 200 550 {lab=t1}
N 200 630 200 670 {lab=avss}
N 160 600 120 600 {lab=vbn}
N 200 600 280 600 {lab=avss}
N 920 570 920 550 {lab=t2}
N 920 630 920 670 {lab=avss}
N 880 600 840 600 {lab=vbn}
N 920 600 1000 600 {lab=avss}
N -400 910 -400 890 {lab=dl}
N -400 970 -400 1010 {lab=avss}
N -260 910 -260 890 {lab=t1}
N -260 970 -260 1010 {lab=avss}
N -120 910 -120 890 {lab=t2}
N -120 970 -120 1010 {lab=avss}
N 20 910 20 890 {lab=out}
N 20 970 20 1010 {lab=avss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=mp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=mn}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=rp}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=rn}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=vcasn}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M7
w=64u
l=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=M8
w=64u
l=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=M6
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=M2
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=M3
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=M4
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 600 0 0 {name=M11
w=8u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M12
w=8u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 940 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 940 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 940 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 20 940 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l7 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l14 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 100 300 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 250 0 1 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 370 0 1 {name=l22 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l23 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 460 300 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 740 250 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l26 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 660 300 0 0 {name=l27 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l29 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l30 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l31 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 550 0 1 {name=l33 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 600 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 600 0 1 {name=l36 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l37 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 920 670 0 1 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 840 600 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l40 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 890 0 1 {name=l41 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -400 1010 0 1 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 890 0 1 {name=l43 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -260 1010 0 1 {name=l44 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 890 0 1 {name=l45 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -120 1010 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 890 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l48 sig_type=std_logic lab=avss}
