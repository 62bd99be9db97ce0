v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {holds the ladder middle at VREF} -330 40 0 0 0.22 0.22 {}
T {follower, drives the ladder top
wide so the error amp output
stays in range at 3.0 V and 85 C} 420 -40 0 0 0.22 0.22 {}
T {10 kohm, 0.1 V at 10 uA} 560 90 0 0 0.22 0.22 {}
T {10 kohm, p to n is 0.2 V} 560 190 0 0 0.22 0.22 {}
T {sink, 10 uA from VBN} 420 330 0 0 0.22 0.22 {}
T {CW1 to CW4: estimated wire loads} -300 460 0 0 0.22 0.22 {layer=8}
N -300 -120 0 -120 {lab=avdd}
N 0 -120 300 -120 {lab=avdd}
N 0 -60 0 -120 {lab=avdd}
N 300 -30 300 -120 {lab=avdd}
N -200 -20 -80 -20 {lab=vref}
N -30 60 -30 90 {lab=vbn}
N 30 60 30 90 {lab=vbn}
N 0 60 0 90 {lab=avss}
N 80 0 180 0 {lab=g}
N 180 0 260 0 {lab=g}
N 300 0 400 0 {lab=avss}
N 300 30 300 50 {lab=p}
N 300 50 300 70 {lab=p}
N 300 50 480 50 {lab=p}
N 480 50 560 50 {lab=p}
N 300 130 300 150 {lab=ct}
N 300 150 300 170 {lab=ct}
N 300 150 200 150 {lab=ct}
N 200 150 -120 150 {lab=ct}
N -120 150 -120 20 {lab=ct}
N -120 20 -80 20 {lab=ct}
N 300 230 300 250 {lab=n}
N 300 250 300 270 {lab=n}
N 300 250 560 250 {lab=n}
N 560 250 640 250 {lab=n}
N 160 300 260 300 {lab=vbn}
N 300 300 300 330 {lab=avss}
N 300 330 300 400 {lab=avss}
N -300 400 300 400 {lab=avss}
C {devices/ipin.sym} -200 -20 0 0 {name=p1 lab=vref}
C {devices/opin.sym} 560 50 0 0 {name=p2 lab=p}
C {devices/opin.sym} 640 250 0 0 {name=p3 lab=n}
C {devices/ipin.sym} 160 300 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -300 -120 0 1 {name=p5 lab=avdd}
C {devices/iopin.sym} -300 400 0 1 {name=p6 lab=avss}
C {error_amp.sym} 0 0 0 0 {name=A1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M1
w=80u
l=1u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1
w=1u
l=38.4u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2
w=1u
l=38.4u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 300 0 0 {name=M2
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 180 30 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 80 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 180 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 560 280 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} -30 90 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 30 90 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 90 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 180 60 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 110 0 1 {name=l5 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 210 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 560 310 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 130 0 0 0 {name=l8 sig_type=std_logic lab=g}
C {devices/lab_wire.sym} 60 150 0 0 {name=l9 sig_type=std_logic lab=ct}
