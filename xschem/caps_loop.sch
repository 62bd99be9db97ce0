v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {replica node, 5.4 pF} 170 -210 0 0 0.22 0.22 {}
T {VP hold, 5 pF
to AVDD so the pMOS Vgs
rides supply steps} 650 -210 0 0 0.22 0.22 {}
T {VTUNE loop cap, 2.4 pF} 1130 -210 0 0 0.22 0.22 {}
T {master output, 2 pF} 1610 -210 0 0 0.22 0.22 {}
T {matched to C4} 2090 -210 0 0 0.22 0.22 {}
T {estimated wire load} -440 70 0 0 0.3 0.3 {layer=8}
N 240 -330 240 -350 {lab=r}
N 240 -270 240 -230 {lab=avss}
N 720 -330 720 -350 {lab=avdd}
N 720 -270 720 -230 {lab=vp}
N 1200 -330 1200 -350 {lab=vtune}
N 1200 -270 1200 -230 {lab=avss}
N 1680 -330 1680 -350 {lab=mp}
N 1680 -270 1680 -230 {lab=avss}
N 2160 -330 2160 -350 {lab=mn}
N 2160 -270 2160 -230 {lab=avss}
N -400 170 -400 150 {lab=r}
N -400 230 -400 270 {lab=avss}
N -260 170 -260 150 {lab=vp}
N -260 230 -260 270 {lab=avss}
N -120 170 -120 150 {lab=vtune}
N -120 230 -120 270 {lab=avss}
N 20 170 20 150 {lab=mp}
N 20 230 20 270 {lab=avss}
N 160 170 160 150 {lab=mn}
N 160 230 160 270 {lab=avss}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=r}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vp}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=mp}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=mn}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=avss}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=C1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=C2
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C3
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1680 -300 0 0 {name=C4
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2160 -300 0 0 {name=C5
model=cap_cmim
w=36.5u
l=36.5u
m=1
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
C {sg13g2_pr/cap_cpara.sym} 160 200 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l1 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l2 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l4 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l5 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l7 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2160 -350 0 1 {name=l9 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2160 -230 0 1 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 150 0 1 {name=l11 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -400 270 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 150 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -260 270 0 1 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 150 0 1 {name=l15 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -120 270 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l17 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 160 150 0 1 {name=l19 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 160 270 0 1 {name=l20 sig_type=std_logic lab=avss}
