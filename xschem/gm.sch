v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}
T {load, 60 uA per side
large overdrive keeps load noise low} -70 -510 0 0 0.22 0.22 {}
T {matched to M9} 290 -510 0 0 0.22 0.22 {}
T {load cascode, L 1u for
output resistance} -70 -210 0 0 0.22 0.22 {}
T {matched to M11} 290 -210 0 0 0.22 0.22 {}
T {input pair, wide so 1/gm is a small
part of the degeneration} -70 90 0 0 0.22 0.22 {}
T {matched to M1} 290 90 0 0 0.22 0.22 {}
T {triode degeneration, carries
signal current only} -70 390 0 0 0.22 0.22 {}
T {matched to M3} 290 390 0 0 0.22 0.22 {}
T {tail half, 3/4 mirror} -70 690 0 0 0.22 0.22 {}
T {matched to M5} 290 690 0 0 0.22 0.22 {}
T {common-mode control, 1/4
of the tail half} -70 990 0 0 0.22 0.22 {}
T {matched to M7} 290 990 0 0 0.22 0.22 {}
T {estimated wire load} -440 1110 0 0 0.3 0.3 {layer=8}
N 20 -630 20 -650 {lab=avdd}
N 20 -570 20 -530 {lab=p1}
N -20 -600 -60 -600 {lab=vbp}
N 20 -600 100 -600 {lab=avdd}
N 380 -630 380 -650 {lab=avdd}
N 380 -570 380 -530 {lab=p2}
N 340 -600 300 -600 {lab=vbp}
N 380 -600 460 -600 {lab=avdd}
N 20 -330 20 -350 {lab=p1}
N 20 -270 20 -230 {lab=outn}
N -20 -300 -60 -300 {lab=vbpc}
N 20 -300 100 -300 {lab=avdd}
N 380 -330 380 -350 {lab=p2}
N 380 -270 380 -230 {lab=outp}
N 340 -300 300 -300 {lab=vbpc}
N 380 -300 460 -300 {lab=avdd}
N 20 -30 20 -50 {lab=outn}
N 20 30 20 70 {lab=s1}
N -20 0 -60 0 {lab=inp}
N 20 0 100 0 {lab=avss}
N 380 -30 380 -50 {lab=outp}
N 380 30 380 70 {lab=s2}
N 340 0 300 0 {lab=inn}
N 380 0 460 0 {lab=avss}
N 20 270 20 250 {lab=s1}
N 20 330 20 370 {lab=x}
N -20 300 -60 300 {lab=vtune}
N 20 300 100 300 {lab=avss}
N 380 270 380 250 {lab=s2}
N 380 330 380 370 {lab=x}
N 340 300 300 300 {lab=vtune}
N 380 300 460 300 {lab=avss}
N 20 570 20 550 {lab=s1}
N 20 630 20 670 {lab=avss}
N -20 600 -60 600 {lab=vbn}
N 20 600 100 600 {lab=avss}
N 380 570 380 550 {lab=s2}
N 380 630 380 670 {lab=avss}
N 340 600 300 600 {lab=vbn}
N 380 600 460 600 {lab=avss}
N 20 870 20 850 {lab=s1}
N 20 930 20 970 {lab=avss}
N -20 900 -60 900 {lab=vcmc}
N 20 900 100 900 {lab=avss}
N 380 870 380 850 {lab=s2}
N 380 930 380 970 {lab=avss}
N 340 900 300 900 {lab=vcmc}
N 380 900 460 900 {lab=avss}
N -400 1210 -400 1190 {lab=x}
N -400 1270 -400 1310 {lab=avss}
N -260 1210 -260 1190 {lab=s1}
N -260 1270 -260 1310 {lab=avss}
N -120 1210 -120 1190 {lab=s2}
N -120 1270 -120 1310 {lab=avss}
N 20 1210 20 1190 {lab=p1}
N 20 1270 20 1310 {lab=avss}
N 160 1210 160 1190 {lab=p2}
N 160 1270 160 1310 {lab=avss}
N 300 1210 300 1190 {lab=outp}
N 300 1270 300 1310 {lab=avss}
N 440 1210 440 1190 {lab=outn}
N 440 1270 440 1310 {lab=avss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=x}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=vcmc}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=vbpc}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M9
w=24u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -600 0 0 {name=M10
w=24u
l=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M11
w=24u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -300 0 0 {name=M12
w=24u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=M4
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M5
w=72u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=M6
w=72u
l=2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M7
w=24u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 900 0 0 {name=M8
w=24u
l=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -400 1240 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -260 1240 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -120 1240 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 20 1240 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 160 1240 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 300 1240 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 440 1240 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -60 -600 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -650 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -530 0 1 {name=l6 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 -600 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l13 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l15 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 0 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 70 0 1 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 0 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -60 300 0 0 {name=l27 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 100 300 0 1 {name=l28 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 250 0 1 {name=l29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 370 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 300 0 0 {name=l31 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 460 300 0 1 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l34 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -60 600 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 600 0 1 {name=l36 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 550 0 1 {name=l37 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 670 0 1 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 600 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 600 0 1 {name=l40 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -60 900 0 0 {name=l43 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 100 900 0 1 {name=l44 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 380 850 0 1 {name=l45 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 970 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 900 0 0 {name=l47 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 460 900 0 1 {name=l48 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -400 1190 0 1 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -400 1310 0 1 {name=l50 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -260 1190 0 1 {name=l51 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -260 1310 0 1 {name=l52 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 1190 0 1 {name=l53 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -120 1310 0 1 {name=l54 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l55 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l56 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 160 1190 0 1 {name=l57 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 160 1310 0 1 {name=l58 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l60 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l62 sig_type=std_logic lab=avss}
