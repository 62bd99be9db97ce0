v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load, diode side
wide for output swing} -240 -235 0 0 0.22 0.22 {}
T {matched to M3} 510 -230 0 0 0.22 0.22 {}
T {input pair, long and narrow
so gm is low and the VP loop
crosses over well below the node loops,
large area for a low offset} -260 -30 0 0 0.22 0.22 {}
T {matched to M1} 450 -25 0 0 0.22 0.22 {}
T {tail, 10 uA in four 2u/4u units, the
bias diode's size; three are off at FSEL = 1
so the VP loop slows with the replica's
inner loop} 340 75 0 0 0.22 0.22 {}
T {CW1 to CW3: estimated wire loads} -200 220 0 0 0.22 0.22 {layer=8}
N -200 -300 0 -300 {lab=avdd}
N 0 -300 400 -300 {lab=avdd}
N 0 -250 0 -300 {lab=avdd}
N 0 -220 0 -250 {lab=avdd}
N 400 -250 400 -300 {lab=avdd}
N 400 -220 400 -250 {lab=avdd}
N 40 -220 100 -220 {lab=d1}
N 100 -220 250 -220 {lab=d1}
N 250 -220 360 -220 {lab=d1}
N 100 -220 100 -140 {lab=d1}
N 0 -190 0 -140 {lab=d1}
N 0 -140 0 -90 {lab=d1}
N 0 -140 100 -140 {lab=d1}
N 400 -190 400 -140 {lab=out}
N 400 -140 400 -90 {lab=out}
N 400 -140 600 -140 {lab=out}
N 600 -140 680 -140 {lab=out}
N -160 -60 -40 -60 {lab=inp}
N 440 -60 520 -60 {lab=inn}
N 0 -60 110 -60 {lab=avss}
N 400 -60 290 -60 {lab=avss}
N 0 -30 0 0 {lab=t}
N 0 0 200 0 {lab=t}
N 200 0 320 0 {lab=t}
N 320 0 400 0 {lab=t}
N 400 0 400 -30 {lab=t}
N 200 0 200 30 {lab=t}
N 80 60 160 60 {lab=vbn}
N 200 60 200 90 {lab=avss}
N 200 90 200 160 {lab=avss}
N 320 60 320 160 {lab=avss}
N 400 0 580 0 {lab=t}
N 580 0 580 30 {lab=t}
N 580 90 580 160 {lab=avss}
N 320 160 580 160 {lab=avss}
N 580 60 580 90 {lab=avss}
N 460 60 540 60 {lab=vbn_hi}
N -200 160 200 160 {lab=avss}
N 200 160 320 160 {lab=avss}
C {devices/ipin.sym} -160 -60 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 520 -60 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 680 -140 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 80 60 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 160 0 1 {name=p6 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -220 0 1 {name=M3
w=32u
l=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -220 0 0 {name=M4
w=32u
l=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=M1
w=4u
l=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 1 {name=M2
w=4u
l=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 60 0 0 {name=M5
w=2u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=M6
w=6u
l=4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 460 60 0 0 {name=p7 lab=vbn_hi}
C {sg13g2_pr/cap_cpara.sym} 250 -190 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 320 30 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 600 -110 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 110 -60 0 1 {name=l1 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 290 -60 0 0 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 250 -160 0 1 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 50 -140 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=t}
