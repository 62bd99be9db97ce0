v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {follower bias, current set by VP} -70 -210 0 0 0.22 0.22 {}
T {pMOS follower from x
bulk on source, no body effect} -70 90 0 0 0.22 0.22 {}
T {nMOS follower back down
wide so Vgs sits near Vth} 290 -210 0 0 0.22 0.22 {}
T {sink, 10 uA from VBN} 290 90 0 0 0.22 0.22 {}
T {estimated wire load} -440 210 0 0 0.3 0.3 {layer=8}
N 20 -330 20 -350 {lab=avdd}
N 20 -270 20 -230 {lab=s}
N -20 -300 -60 -300 {lab=vp}
N 20 -300 100 -300 {lab=avdd}
N 20 -30 20 -50 {lab=s}
N 20 30 20 70 {lab=avss}
N -20 0 -60 0 {lab=x}
N 20 0 100 0 {lab=s}
N 380 -330 380 -350 {lab=avdd}
N 380 -270 380 -230 {lab=vcmc}
N 340 -300 300 -300 {lab=s}
N 380 -300 460 -300 {lab=avss}
N 380 -30 380 -50 {lab=vcmc}
N 380 30 380 70 {lab=avss}
N 340 0 300 0 {lab=vbn}
N 380 0 460 0 {lab=avss}
N -400 310 -400 290 {lab=s}
N -400 370 -400 410 {lab=avss}
N -260 310 -260 290 {lab=vcmc}
N -260 370 -260 410 {lab=avss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=x}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=vcmc}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=vp}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2
w=8u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
w=8u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -300 0 0 {name=M3
w=20u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M4
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 340 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 340 0 0 {name=CW2
model=cparasitic
C=15f
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l10 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l13 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 380 70 0 1 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 290 0 1 {name=l17 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -400 410 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 290 0 1 {name=l19 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} -260 410 0 1 {name=l20 sig_type=std_logic lab=avss}
