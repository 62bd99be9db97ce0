v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {A1 per side, 2.6 pF} 170 -210 0 0 0.22 0.22 {}
T {matched to C1} 650 -210 0 0 0.22 0.22 {}
T {B1 per side, two units, 8.8 pF} 1130 -210 0 0 0.22 0.22 {}
T {matched to C3} 1610 -210 0 0 0.22 0.22 {}
T {estimated wire load} -440 70 0 0 0.3 0.3 {layer=8}
N 240 -330 240 -350 {lab=ap}
N 240 -270 240 -230 {lab=avss}
N 720 -330 720 -350 {lab=an}
N 720 -270 720 -230 {lab=avss}
N 1200 -330 1200 -350 {lab=bp}
N 1200 -270 1200 -230 {lab=avss}
N 1680 -330 1680 -350 {lab=bn}
N 1680 -270 1680 -230 {lab=avss}
N -400 170 -400 150 {lab=ap}
N -400 230 -400 270 {lab=avss}
N -260 170 -260 150 {lab=an}
N -260 230 -260 270 {lab=avss}
N -120 170 -120 150 {lab=bp}
N -120 230 -120 270 {lab=avss}
N 20 170 20 150 {lab=bn}
N 20 230 20 270 {lab=avss}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=C1
model=cap_cmim
w=41.2u
l=41.2u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=C2
model=cap_cmim
w=41.2u
l=41.2u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C3
model=cap_cmim
w=53.9u
l=53.9u
m=2
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1680 -300 0 0 {name=C4
model=cap_cmim
w=53.9u
l=53.9u
m=2
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 200 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 200 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 200 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 20 200 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l3 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l7 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 150 0 1 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -400 270 0 1 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 150 0 1 {name=l11 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -260 270 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 150 0 1 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -120 270 0 1 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l16 sig_type=std_logic lab=avss}
