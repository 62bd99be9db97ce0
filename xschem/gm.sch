v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load, 60 uA per side, large overdrive
keeps load noise low, L 4u for matching} 110 -900 0 0 0.22 0.22 {}
T {matched to M9} 960 -895 0 0 0.22 0.22 {}
T {load cascode, L 1u for
output resistance} 170 -700 0 0 0.22 0.22 {}
T {matched to M11} 950 -700 0 0 0.22 0.22 {}
T {input pair, wide so 1/gm is a small
part of the degeneration} 170 -500 0 0 0.22 0.22 {}
T {matched to M1} 960 -495 0 0 0.22 0.22 {}
T {triode degeneration, carries
signal current only} 290 -270 0 0 0.22 0.22 {}
T {matched to M3} 800 -270 0 0 0.22 0.22 {}
T {tail half, 55 uA, W/L 11 against the
bias diode's 2, L 4u for matching} 20 -70 0 0 0.22 0.22 {}
T {matched to M5} 1080 -70 0 0 0.22 0.22 {}
T {common-mode control, 5 uA, low gm so
the B loops cross over below 2 MHz} 460 -105 0 0 0.22 0.22 {}
T {matched to M7} 830 -70 0 0 0.22 0.22 {}
T {CW1 to CW7: estimated wire loads} -300 40 0 0 0.22 0.22 {layer=8}
N -300 -980 0 -980 {lab=avdd}
N 0 -980 1200 -980 {lab=avdd}
N 0 -910 0 -980 {lab=avdd}
N 0 -880 0 -910 {lab=avdd}
N 1200 -910 1200 -980 {lab=avdd}
N 1200 -880 1200 -910 {lab=avdd}
N -160 -880 -40 -880 {lab=vbp}
N 1240 -880 1360 -880 {lab=vbp}
N 0 -850 0 -780 {lab=p1}
N 0 -780 0 -710 {lab=p1}
N 0 -780 200 -780 {lab=p1}
N 1200 -850 1200 -780 {lab=p2}
N 1200 -780 1200 -710 {lab=p2}
N 1200 -780 1000 -780 {lab=p2}
N -160 -680 -40 -680 {lab=vbpc}
N 1240 -680 1360 -680 {lab=vbpc}
N 0 -680 110 -680 {lab=avdd}
N 1200 -680 1090 -680 {lab=avdd}
N 0 -650 0 -580 {lab=outn}
N 0 -580 0 -510 {lab=outn}
N 0 -580 -140 -580 {lab=outn}
N -140 -580 -240 -580 {lab=outn}
N 1200 -650 1200 -580 {lab=outp}
N 1200 -580 1200 -510 {lab=outp}
N 1200 -580 1340 -580 {lab=outp}
N 1340 -580 1440 -580 {lab=outp}
N -160 -480 -40 -480 {lab=inp}
N 1240 -480 1360 -480 {lab=inn}
N 0 -480 110 -480 {lab=avss}
N 1200 -480 1090 -480 {lab=avss}
N 0 -450 0 -380 {lab=s1}
N 0 -380 450 -380 {lab=s1}
N 0 -380 0 -220 {lab=s1}
N 0 -220 0 -150 {lab=s1}
N 0 -220 220 -220 {lab=s1}
N 220 -220 400 -220 {lab=s1}
N 400 -220 400 -150 {lab=s1}
N 1200 -450 1200 -380 {lab=s2}
N 1200 -380 750 -380 {lab=s2}
N 1200 -380 1200 -220 {lab=s2}
N 1200 -220 1200 -150 {lab=s2}
N 1200 -220 980 -220 {lab=s2}
N 980 -220 800 -220 {lab=s2}
N 800 -220 800 -150 {lab=s2}
N 490 -350 600 -350 {lab=vtune}
N 600 -350 710 -350 {lab=vtune}
N 600 -350 600 -440 {lab=vtune}
N 520 -440 600 -440 {lab=vtune}
N 450 -350 340 -350 {lab=avss}
N 750 -350 860 -350 {lab=avss}
N 450 -320 450 -280 {lab=x}
N 450 -280 600 -280 {lab=x}
N 600 -280 750 -280 {lab=x}
N 750 -280 750 -320 {lab=x}
N 600 -280 600 -240 {lab=x}
N 600 -240 660 -240 {lab=x}
N 600 -240 600 -220 {lab=x}
N -160 -120 -40 -120 {lab=vbn}
N 1240 -120 1360 -120 {lab=vbn}
N 440 -120 600 -120 {lab=vcmc}
N 600 -120 760 -120 {lab=vcmc}
N 600 -120 600 -60 {lab=vcmc}
N 600 -60 680 -60 {lab=vcmc}
N 0 -120 0 -90 {lab=avss}
N 400 -120 400 -90 {lab=avss}
N 800 -120 800 -90 {lab=avss}
N 1200 -120 1200 -90 {lab=avss}
N 0 -90 0 -20 {lab=avss}
N 400 -90 400 -20 {lab=avss}
N 800 -90 800 -20 {lab=avss}
N 1200 -90 1200 -20 {lab=avss}
N 220 -160 220 -20 {lab=avss}
N 980 -160 980 -20 {lab=avss}
N -300 -20 0 -20 {lab=avss}
N 0 -20 220 -20 {lab=avss}
N 220 -20 400 -20 {lab=avss}
N 400 -20 800 -20 {lab=avss}
N 800 -20 980 -20 {lab=avss}
N 980 -20 1200 -20 {lab=avss}
C {devices/ipin.sym} -160 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1360 -480 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1440 -580 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -240 -580 0 1 {name=p4 lab=outn}
C {devices/opin.sym} 660 -240 0 0 {name=p5 lab=x}
C {devices/ipin.sym} 680 -60 0 1 {name=p6 lab=vcmc}
C {devices/ipin.sym} 520 -440 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} -160 -120 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -160 -880 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -160 -680 0 0 {name=p10 lab=vbpc}
C {devices/iopin.sym} -300 -980 0 1 {name=p11 lab=avdd}
C {devices/iopin.sym} -300 -20 0 1 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -880 0 0 {name=M9
w=48u
l=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -880 0 1 {name=M10
w=48u
l=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -680 0 0 {name=M11
w=24u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -680 0 1 {name=M12
w=24u
l=1u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -480 0 0 {name=M1
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -480 0 1 {name=M2
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -350 0 1 {name=M3
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 -350 0 0 {name=M4
w=4u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -120 0 0 {name=M5
w=44u
l=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -120 0 1 {name=M6
w=44u
l=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 1 {name=M7
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -120 0 0 {name=M8
w=4u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 600 -190 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 220 -190 0 0 {name=CW2
model=cparasitic
C=25f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 980 -190 0 0 {name=CW3
model=cparasitic
C=25f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 -750 0 0 {name=CW4
model=cparasitic
C=12f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1000 -750 0 0 {name=CW5
model=cparasitic
C=12f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1340 -550 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -140 -550 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -880 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1360 -680 0 1 {name=l2 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 110 -680 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1090 -680 0 0 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 110 -480 0 1 {name=l6 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1090 -480 0 0 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l8 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l9 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 -720 0 0 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1000 -720 0 1 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1340 -520 0 1 {name=l13 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -140 -520 0 0 {name=l14 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} 100 -780 0 0 {name=l15 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 1100 -780 0 0 {name=l16 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 220 -380 0 0 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 980 -380 0 0 {name=l18 sig_type=std_logic lab=s2}
