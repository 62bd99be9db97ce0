v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plain mirror, W/L 32 for a low Vdsat
so VTUNE reaches 2.8 V at AVDD 3.0 V
and 85 C with loop gain to spare} -330 -545 0 0 0.22 0.22 {}
T {matched to M7} 520 -535 0 0 0.22 0.22 {}
T {cascode on VCASN, lifts the
loop gain near 50} -330 -375 0 0 0.22 0.22 {}
T {matched to M5} 570 -370 0 0 0.22 0.22 {}
T {master pair, 5 uA tail
W/L 1 keeps it linear at 0.2 V} -300 -170 0 0 0.22 0.22 {}
T {matched to M1} 450 -160 0 0 0.22 0.22 {}
T {reference pair, same size
as the master pair} 830 -300 0 0 0.22 0.22 {}
T {matched to M3} 1260 -160 0 0 0.22 0.22 {}
T {tail, 10 uA, so the loop settles
against the triode gates on VTUNE} 230 -25 0 0 0.22 0.22 {}
T {matched to M11} 1010 -25 0 0 0.22 0.22 {}
T {CW1 to CW4: estimated wire loads} -300 100 0 0 0.22 0.22 {layer=8}
N -300 -600 0 -600 {lab=avdd}
N 0 -600 400 -600 {lab=avdd}
N 0 -550 0 -600 {lab=avdd}
N 0 -520 0 -550 {lab=avdd}
N 400 -550 400 -600 {lab=avdd}
N 400 -520 400 -550 {lab=avdd}
N 40 -520 100 -520 {lab=dl}
N 100 -520 250 -520 {lab=dl}
N 250 -520 360 -520 {lab=dl}
N 100 -520 100 -440 {lab=dl}
N 0 -490 0 -440 {lab=dl}
N 0 -440 0 -390 {lab=dl}
N 0 -440 100 -440 {lab=dl}
N 400 -490 400 -440 {lab=out}
N 400 -440 400 -390 {lab=out}
N 400 -440 1300 -440 {lab=out}
N 1300 -440 1400 -440 {lab=out}
N 40 -360 200 -360 {lab=vcasn}
N 200 -360 360 -360 {lab=vcasn}
N 200 -360 200 -300 {lab=vcasn}
N 120 -300 200 -300 {lab=vcasn}
N 0 -360 -110 -360 {lab=avss}
N 400 -360 510 -360 {lab=avss}
N 0 -330 0 -280 {lab=d1}
N 0 -280 0 -230 {lab=d1}
N 0 -280 -80 -280 {lab=d1}
N 400 -330 400 -280 {lab=d2}
N 400 -280 400 -230 {lab=d2}
N 400 -280 480 -280 {lab=d2}
N 800 -230 800 -280 {lab=d1}
N 1200 -230 1200 -280 {lab=d2}
N -160 -200 -40 -200 {lab=mn}
N 440 -200 520 -200 {lab=mp}
N 680 -200 760 -200 {lab=rp}
N 1240 -200 1360 -200 {lab=rn}
N 0 -200 110 -200 {lab=avss}
N 400 -200 290 -200 {lab=avss}
N 800 -200 910 -200 {lab=avss}
N 1200 -200 1090 -200 {lab=avss}
N 0 -170 0 -130 {lab=t1}
N 0 -130 40 -130 {lab=t1}
N 40 -130 200 -130 {lab=t1}
N 200 -130 400 -130 {lab=t1}
N 400 -130 400 -170 {lab=t1}
N 200 -130 200 -100 {lab=t1}
N 800 -170 800 -130 {lab=t2}
N 800 -130 1000 -130 {lab=t2}
N 1000 -130 1140 -130 {lab=t2}
N 1140 -130 1200 -130 {lab=t2}
N 1200 -130 1200 -170 {lab=t2}
N 1000 -130 1000 -100 {lab=t2}
N 240 -70 320 -70 {lab=vbn}
N 880 -70 960 -70 {lab=vbn}
N 200 -70 200 -40 {lab=avss}
N 1000 -70 1000 -40 {lab=avss}
N 200 -40 200 40 {lab=avss}
N 1000 -40 1000 40 {lab=avss}
N 40 -70 40 40 {lab=avss}
N 1140 -70 1140 40 {lab=avss}
N -300 40 40 40 {lab=avss}
N 40 40 200 40 {lab=avss}
N 200 40 1000 40 {lab=avss}
N 1000 40 1140 40 {lab=avss}
C {devices/ipin.sym} 520 -200 0 1 {name=p1 lab=mp}
C {devices/ipin.sym} -160 -200 0 0 {name=p2 lab=mn}
C {devices/ipin.sym} 680 -200 0 0 {name=p3 lab=rp}
C {devices/ipin.sym} 1360 -200 0 1 {name=p4 lab=rn}
C {devices/opin.sym} 1400 -440 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 320 -70 0 1 {name=p6 lab=vbn}
C {devices/ipin.sym} 120 -300 0 0 {name=p7 lab=vcasn}
C {devices/iopin.sym} -300 -600 0 1 {name=p8 lab=avdd}
C {devices/iopin.sym} -300 40 0 1 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -520 0 1 {name=M7
w=128u
l=4u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -520 0 0 {name=M8
w=128u
l=4u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -360 0 1 {name=M5
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -360 0 0 {name=M6
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=M1
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 1 {name=M2
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -200 0 0 {name=M3
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -200 0 1 {name=M4
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -70 0 1 {name=M11
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -70 0 0 {name=M12
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 250 -490 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 40 -100 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1140 -100 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1300 -410 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -460 0 1 {name=l1 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1300 -380 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -110 -360 0 0 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 510 -360 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 110 -200 0 1 {name=l5 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 290 -200 0 0 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 910 -200 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1090 -200 0 0 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l10 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l12 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} 50 -440 0 0 {name=l14 sig_type=std_logic lab=dl}
C {devices/lab_wire.sym} 120 -130 0 0 {name=l15 sig_type=std_logic lab=t1}
C {devices/lab_wire.sym} 900 -130 0 0 {name=l16 sig_type=std_logic lab=t2}
