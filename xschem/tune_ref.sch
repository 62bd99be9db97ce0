v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {holds the ladder middle at VREF} -90 -110 0 0 0.22 0.22 {}
T {follower, drives the ladder top
wide so the error amp output
stays in range at 3.0 V and 85 C} 290 -210 0 0 0.22 0.22 {}
T {10 kohm, 0.1 V at 10 uA} 650 -210 0 0 0.22 0.22 {}
T {10 kohm, p to n is 0.2 V} 650 90 0 0 0.22 0.22 {}
T {sink, 10 uA from VBN} 630 390 0 0 0.22 0.22 {}
T {estimated wire load} -540 510 0 0 0.3 0.3 {layer=8}
N -80 -260 -120 -260 {lab=vref}
N -80 -220 -120 -220 {lab=ct}
N 80 -240 120 -240 {lab=g}
N -30 -180 -30 -140 {lab=vbn}
N 0 -300 0 -320 {lab=avdd}
N 0 -180 0 -140 {lab=avss}
N 380 -330 380 -350 {lab=avdd}
N 380 -270 380 -230 {lab=p}
N 340 -300 300 -300 {lab=g}
N 380 -300 460 -300 {lab=avss}
N 720 -330 720 -350 {lab=p}
N 720 -270 720 -230 {lab=ct}
N 720 -30 720 -50 {lab=ct}
N 720 30 720 70 {lab=n}
N 720 270 720 250 {lab=n}
N 720 330 720 370 {lab=avss}
N 680 300 640 300 {lab=vbn}
N 720 300 800 300 {lab=avss}
N -500 610 -500 590 {lab=g}
N -500 670 -500 710 {lab=avss}
N -360 610 -360 590 {lab=p}
N -360 670 -360 710 {lab=avss}
N -220 610 -220 590 {lab=ct}
N -220 670 -220 710 {lab=avss}
N -80 610 -80 590 {lab=n}
N -80 670 -80 710 {lab=avss}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=vref}
C {devices/opin.sym} -500 -260 0 0 {name=p2 lab=p}
C {devices/opin.sym} -500 -220 0 0 {name=p3 lab=n}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -500 -140 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -500 -100 0 0 {name=p6 lab=avss}
C {error_amp.sym} 0 -240 0 0 {name=A1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=M1
w=80u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=R1
w=1u
l=38.4u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2
w=1u
l=38.4u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=M2
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -500 640 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -360 640 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -220 640 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -80 640 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l2 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -30 -140 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 -320 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l8 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l11 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l12 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l13 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 720 70 0 1 {name=l14 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 720 250 0 1 {name=l15 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 640 300 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 300 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -500 590 0 1 {name=l19 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -500 710 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -360 590 0 1 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -360 710 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -220 590 0 1 {name=l23 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} -220 710 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -80 590 0 1 {name=l25 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -80 710 0 1 {name=l26 sig_type=std_logic lab=avss}
