v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {mirror load, diode side
wide for output swing} -70 -210 0 0 0.22 0.22 {}
T {matched to M3} 290 -210 0 0 0.22 0.22 {}
T {input pair, long and narrow
so gm is low and the VP loop
crosses over well below the node loops} -70 90 0 0 0.22 0.22 {}
T {matched to M1} 290 90 0 0 0.22 0.22 {}
T {tail, 10 uA
same size as the bias diode} 110 390 0 0 0.22 0.22 {}
T {estimated wire load} -440 510 0 0 0.3 0.3 {layer=8}
N 20 -330 20 -350 {lab=avdd}
N 20 -270 20 -230 {lab=d1}
N -20 -300 -60 -300 {lab=d1}
N 20 -300 100 -300 {lab=avdd}
N 380 -330 380 -350 {lab=avdd}
N 380 -270 380 -230 {lab=out}
N 340 -300 300 -300 {lab=d1}
N 380 -300 460 -300 {lab=avdd}
N 20 -30 20 -50 {lab=d1}
N 20 30 20 70 {lab=t}
N -20 0 -60 0 {lab=inp}
N 20 0 100 0 {lab=avss}
N 380 -30 380 -50 {lab=out}
N 380 30 380 70 {lab=t}
N 340 0 300 0 {lab=inn}
N 380 0 460 0 {lab=avss}
N 200 270 200 250 {lab=t}
N 200 330 200 370 {lab=avss}
N 160 300 120 300 {lab=vbn}
N 200 300 280 300 {lab=avss}
N -400 610 -400 590 {lab=d1}
N -400 670 -400 710 {lab=avss}
N -260 610 -260 590 {lab=t}
N -260 670 -260 710 {lab=avss}
N -120 610 -120 590 {lab=out}
N -120 670 -120 710 {lab=avss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3
w=16u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=M4
w=16u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w=2u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2
w=2u
l=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 300 0 0 {name=M5
w=16u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 640 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 640 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 640 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l7 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -60 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 70 0 1 {name=l14 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 300 0 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 250 0 1 {name=l17 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 200 370 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 300 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 590 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -400 710 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 590 0 1 {name=l23 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} -260 710 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 590 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 710 0 1 {name=l26 sig_type=std_logic lab=avss}
