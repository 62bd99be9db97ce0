v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower bias, current set by VP} 100 -240 0 0 0.22 0.22 {}
T {pMOS follower from x
bulk on source, no body effect} 100 -60 0 0 0.22 0.22 {}
T {nMOS follower back down
wide so Vgs sits near Vth} 660 -140 0 0 0.22 0.22 {}
T {sink, 10 uA from VBN} 600 30 0 0 0.22 0.22 {}
T {CW1 and CW2: estimated wire loads} -200 200 0 0 0.22 0.22 {layer=8}
N -200 -300 0 -300 {lab=avdd}
N 0 -300 500 -300 {lab=avdd}
N 0 -250 0 -300 {lab=avdd}
N 0 -220 0 -250 {lab=avdd}
N -120 -220 -40 -220 {lab=vp}
N 0 -190 0 -120 {lab=s}
N 0 -120 0 -70 {lab=s}
N 0 -40 0 -70 {lab=s}
N 0 -120 300 -120 {lab=s}
N 300 -120 460 -120 {lab=s}
N -120 -40 -40 -40 {lab=x}
N 0 -10 0 140 {lab=avss}
N 300 -60 300 140 {lab=avss}
N 500 -150 500 -300 {lab=avdd}
N 500 -120 600 -120 {lab=avss}
N 500 -90 500 -40 {lab=vcmc}
N 500 -40 500 10 {lab=vcmc}
N 500 -40 840 -40 {lab=vcmc}
N 840 -40 900 -40 {lab=vcmc}
N 380 40 460 40 {lab=vbn}
N 500 40 500 70 {lab=avss}
N 500 70 500 140 {lab=avss}
N 840 20 840 140 {lab=avss}
N -200 140 0 140 {lab=avss}
N 0 140 300 140 {lab=avss}
N 300 140 500 140 {lab=avss}
N 500 140 840 140 {lab=avss}
C {devices/ipin.sym} -120 -40 0 0 {name=p1 lab=x}
C {devices/opin.sym} 900 -40 0 0 {name=p2 lab=vcmc}
C {devices/ipin.sym} -120 -220 0 0 {name=p3 lab=vp}
C {devices/ipin.sym} 380 40 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 140 0 1 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -220 0 0 {name=M2
w=8u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -40 0 0 {name=M1
w=8u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -120 0 0 {name=M3
w=20u
l=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=M4
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 300 -90 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 840 -10 0 0 {name=CW2
model=cparasitic
C=15f
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l1 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 150 -120 0 0 {name=l2 sig_type=std_logic lab=s}
