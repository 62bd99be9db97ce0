v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS diode, W/L 2 so every VBN
mirror runs near 0.3 V overdrive
and the split tails stay quiet} 20 155 0 0 0.22 0.22 {}
T {sink for the vbpc branch} 320 155 0 0 0.22 0.22 {}
T {sink for the vbp branch} 620 155 0 0 0.22 0.22 {}
T {matched to MB8} 1170 155 0 0 0.22 0.22 {}
T {VBPC diode, W/L 0.375 splits the load
stack so the gm loads and their cascodes
keep 0.6 V each at 3.0 V, -40 and 85 C} 20 -345 0 0 0.22 0.22 {}
T {load replica, 1/6 of the gm load
at 10 uA} 650 -360 0 0 0.22 0.22 {}
T {10 uA into the VCASN stack} 1260 -315 0 0 0.22 0.22 {}
T {wide-swing cascode, MB4 sees
the same VDS as the gm loads} 870 -115 0 0 0.22 0.22 {}
T {VCASN stack, two diodes
set the drain cascode bias} 1180 -60 0 0 0.22 0.22 {}
T {CW1 to CW6: estimated wire loads} -200 260 0 0 0.22 0.22 {layer=8}
N -200 -400 300 -400 {lab=avdd}
N 300 -400 600 -400 {lab=avdd}
N 600 -400 1150 -400 {lab=avdd}
N 300 -330 300 -400 {lab=avdd}
N 300 -300 300 -330 {lab=avdd}
N 600 -330 600 -400 {lab=avdd}
N 600 -300 600 -330 {lab=avdd}
N 1150 -330 1150 -400 {lab=avdd}
N 1150 -300 1150 -330 {lab=avdd}
N 300 -270 300 -200 {lab=vbpc}
N 300 -200 380 -200 {lab=vbpc}
N 380 -200 450 -200 {lab=vbpc}
N 340 -300 450 -300 {lab=vbpc}
N 450 -300 450 -200 {lab=vbpc}
N 450 -200 450 -100 {lab=vbpc}
N 450 -100 560 -100 {lab=vbpc}
N 300 -200 300 -40 {lab=vbpc}
N 300 -40 300 70 {lab=vbpc}
N 300 -40 180 -40 {lab=vbpc}
N 600 -270 600 -200 {lab=pbp}
N 600 -200 600 -130 {lab=pbp}
N 600 -200 680 -200 {lab=pbp}
N 600 -100 710 -100 {lab=avdd}
N 600 -70 600 -40 {lab=vbp}
N 600 -40 600 70 {lab=vbp}
N 600 -40 480 -40 {lab=vbp}
N 600 -40 700 -40 {lab=vbp}
N 700 -40 850 -40 {lab=vbp}
N 850 -40 850 -300 {lab=vbp}
N 640 -300 850 -300 {lab=vbp}
N 850 -300 1110 -300 {lab=vbp}
N 1150 -270 1150 -200 {lab=vcasn}
N 1150 -200 1150 -160 {lab=vcasn}
N 1150 -160 1150 -130 {lab=vcasn}
N 1110 -100 1090 -100 {lab=vcasn}
N 1090 -100 1090 -160 {lab=vcasn}
N 1090 -160 1150 -160 {lab=vcasn}
N 1150 -200 1290 -200 {lab=vcasn}
N 1290 -200 1350 -200 {lab=vcasn}
N 1150 -100 1260 -100 {lab=avss}
N 1150 -70 1150 0 {lab=nc1}
N 1150 0 1150 30 {lab=nc1}
N 1150 30 1150 70 {lab=nc1}
N 1110 100 1090 100 {lab=nc1}
N 1090 100 1090 0 {lab=nc1}
N 1090 0 1150 0 {lab=nc1}
N 1150 30 1250 30 {lab=nc1}
N 0 70 0 20 {lab=vbn}
N 0 20 -160 20 {lab=vbn}
N 0 20 100 20 {lab=vbn}
N 100 20 100 100 {lab=vbn}
N 40 100 100 100 {lab=vbn}
N 100 100 180 100 {lab=vbn}
N 180 100 260 100 {lab=vbn}
N 560 100 500 100 {lab=vbn}
N 0 100 0 130 {lab=avss}
N 300 100 300 130 {lab=avss}
N 600 100 600 130 {lab=avss}
N 1150 100 1150 130 {lab=avss}
N 0 130 0 200 {lab=avss}
N 300 130 300 200 {lab=avss}
N 600 130 600 200 {lab=avss}
N 1150 130 1150 200 {lab=avss}
N 180 160 180 200 {lab=avss}
N -200 200 0 200 {lab=avss}
N 0 200 180 200 {lab=avss}
N 180 200 300 200 {lab=avss}
N 300 200 600 200 {lab=avss}
N 600 200 1150 200 {lab=avss}
C {devices/iopin.sym} -160 20 0 1 {name=p1 lab=vbn}
C {devices/opin.sym} 480 -40 0 1 {name=p2 lab=vbp}
C {devices/opin.sym} 180 -40 0 1 {name=p3 lab=vbpc}
C {devices/opin.sym} 1350 -200 0 0 {name=p4 lab=vcasn}
C {devices/iopin.sym} -200 -400 0 1 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 200 0 1 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 1 {name=MB4
w=8u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 1 {name=MB6
w=1.5u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 -300 0 0 {name=MB7
w=4u
l=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -100 0 0 {name=MB5
w=4u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 -100 0 0 {name=MB8
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 100 0 0 {name=MB2
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=MB3
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 100 0 0 {name=MB9
w=2u
l=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 100 0 1 {name=MB1
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 180 130 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 700 -10 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 380 -170 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1290 -170 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 680 -170 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1250 60 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 710 -100 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 500 100 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 20 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l5 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1290 -140 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 680 -140 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1250 90 0 1 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 640 -200 0 0 {name=l9 sig_type=std_logic lab=pbp}
C {devices/lab_wire.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=nc1}
