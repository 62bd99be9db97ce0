v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {load replica, 1/5 of the gm load
at 10 uA} -70 -210 0 0 0.22 0.22 {}
T {VBPC diode, narrow and long
for a large Vgs, keeps MB4
in saturation} 290 -210 0 0 0.22 0.22 {}
T {10 uA into the VCASN stack} 650 -210 0 0 0.22 0.22 {}
T {wide-swing cascode, MB4 sees
the same VDS as the gm loads} -70 90 0 0 0.22 0.22 {}
T {VCASN stack, two diodes
set the drain cascode bias} 650 90 0 0 0.22 0.22 {}
T {sink for the vbp branch} -70 390 0 0 0.22 0.22 {}
T {sink for the vbpc branch} 290 390 0 0 0.22 0.22 {}
T {matched to MB8} 650 390 0 0 0.22 0.22 {}
T {IBIAS diode, reference
for every nMOS sink} 1010 390 0 0 0.22 0.22 {}
T {estimated wire load} -440 510 0 0 0.3 0.3 {layer=8}
N 20 -330 20 -350 {lab=avdd}
N 20 -270 20 -230 {lab=pbp}
N -20 -300 -60 -300 {lab=vbp}
N 20 -300 100 -300 {lab=avdd}
N 380 -330 380 -350 {lab=avdd}
N 380 -270 380 -230 {lab=vbpc}
N 340 -300 300 -300 {lab=vbpc}
N 380 -300 460 -300 {lab=avdd}
N 740 -330 740 -350 {lab=avdd}
N 740 -270 740 -230 {lab=vcasn}
N 700 -300 660 -300 {lab=vbp}
N 740 -300 820 -300 {lab=avdd}
N 20 -30 20 -50 {lab=pbp}
N 20 30 20 70 {lab=vbp}
N -20 0 -60 0 {lab=vbpc}
N 20 0 100 0 {lab=avdd}
N 740 -30 740 -50 {lab=vcasn}
N 740 30 740 70 {lab=nc1}
N 700 0 660 0 {lab=vcasn}
N 740 0 820 0 {lab=avss}
N 20 270 20 250 {lab=vbp}
N 20 330 20 370 {lab=avss}
N -20 300 -60 300 {lab=vbn}
N 20 300 100 300 {lab=avss}
N 380 270 380 250 {lab=vbpc}
N 380 330 380 370 {lab=avss}
N 340 300 300 300 {lab=vbn}
N 380 300 460 300 {lab=avss}
N 740 270 740 250 {lab=nc1}
N 740 330 740 370 {lab=avss}
N 700 300 660 300 {lab=nc1}
N 740 300 820 300 {lab=avss}
N 1100 270 1100 250 {lab=vbn}
N 1100 330 1100 370 {lab=avss}
N 1060 300 1020 300 {lab=vbn}
N 1100 300 1180 300 {lab=avss}
N -400 610 -400 590 {lab=vbn}
N -400 670 -400 710 {lab=avss}
N -260 610 -260 590 {lab=vbp}
N -260 670 -260 710 {lab=avss}
N -120 610 -120 590 {lab=vbpc}
N -120 670 -120 710 {lab=avss}
N 20 610 20 590 {lab=vcasn}
N 20 670 20 710 {lab=avss}
N 160 610 160 590 {lab=pbp}
N 160 670 160 710 {lab=avss}
N 300 610 300 590 {lab=nc1}
N 300 670 300 710 {lab=avss}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vcasn}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB4
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=MB6
w=1u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=MB7
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB5
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MB8
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB2
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=MB3
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MB9
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=MB1
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 640 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 640 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 640 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 20 640 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 160 640 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 300 640 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=pbp}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l10 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 sig_type=std_logic lab=pbp}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l15 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 100 0 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 740 -50 0 1 {name=l17 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 740 70 0 1 {name=l18 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l19 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 370 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -60 300 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 300 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 250 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 380 370 0 1 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 300 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 300 0 1 {name=l28 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 740 250 0 1 {name=l29 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 660 300 0 0 {name=l31 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l36 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 590 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -400 710 0 1 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 590 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -260 710 0 1 {name=l40 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 590 0 1 {name=l41 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -120 710 0 1 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 590 0 1 {name=l43 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 710 0 1 {name=l44 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 160 590 0 1 {name=l45 sig_type=std_logic lab=pbp}
C {devices/lab_pin.sym} 160 710 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 590 0 1 {name=l47 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 300 710 0 1 {name=l48 sig_type=std_logic lab=avss}
