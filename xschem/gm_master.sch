v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master transconductor: the filter cell with larger loads, tails and control devices,
because its input offset adds to the 0.2 V test voltage and changes with FSEL} -600 -1120 0 0 0.3 0.3 {}
T {load, 60 uA a side in four 37.3u/12u units, about nine
times the filter cell's area, so the load mismatch that
reaches the master's offset falls by three; W set so a unit
carries the filter cell's current at L 12u (3.5 % more)} 60 -955 0 0 0.22 0.22 {}
T {three load units, off at FSEL = 1
so each unit keeps its overdrive} -700 -960 0 0 0.22 0.22 {}
T {matched to M9 and M13} 1260 -955 0 0 0.22 0.22 {}
T {load cascode, L 1u for
output resistance} 60 -755 0 0 0.22 0.22 {}
T {three cascode units, off
with their loads} -700 -760 0 0 0.22 0.22 {}
T {matched to M11 and M15} 1260 -755 0 0 0.22 0.22 {}
T {input pair, wide so 1/gm is a small
part of the degeneration} 60 -555 0 0 0.22 0.22 {}
T {matched to M1} 1260 -555 0 0 0.22 0.22 {}
T {degeneration in four units of rppd and a triode device, signal current
only; the rppd carries much of the swing, so the triode only tunes and
X ripples less; three 10.2u/4u units are off at FSEL = 1; their width keeps
VTUNE 0.2 V under the tuning amplifier's ceiling at ss, 85 C and 3.0 V,
and the unit left on is 6.3u wide so THD at ff, -40 C holds at FSEL = 1} 160 -500 0 0 0.22 0.22 {}
T {matched to R1, R3, M3 and M17} 740 -470 0 0 0.22 0.22 {}
T {tail half, 55 uA in four 61.7u/24u units, 34 times the filter
cell's area, since the tails carry most of the master's offset that
changes with FSEL; W 6 % under its W/L so a unit carries the same
current from VBN at L 24u as the filter cell's at 4u. The loads stay
at L 12u, because their gates on VBP slow the bias's start-up} -700 -190 0 0 0.22 0.22 {}
T {matched to M5 and M19} 1260 -190 0 0 0.22 0.22 {}
T {common-mode control, 5 uA, 11.34u/12u,
the filter cell's current at L 12u} 180 -60 0 0 0.22 0.22 {}
T {matched to M7} 900 -60 0 0 0.22 0.22 {}
T {unit rppd, 9 kohm; R3, R5, R6 and
R4, R7, R8 serve the three switched
units, one strip each} 500 -420 0 0 0.22 0.22 {}
T {CW1 to CW7: estimated wire loads} -600 40 0 0 0.22 0.22 {layer=8}
N -600 -1000 -400 -1000 {lab=avdd}
N -400 -1000 0 -1000 {lab=avdd}
N 0 -1000 1200 -1000 {lab=avdd}
N 1200 -1000 1600 -1000 {lab=avdd}
N -400 -930 -400 -1000 {lab=avdd}
N -400 -900 -400 -930 {lab=avdd}
N 0 -930 0 -1000 {lab=avdd}
N 0 -900 0 -930 {lab=avdd}
N 1200 -930 1200 -1000 {lab=avdd}
N 1200 -900 1200 -930 {lab=avdd}
N 1600 -930 1600 -1000 {lab=avdd}
N 1600 -900 1600 -930 {lab=avdd}
N -560 -900 -440 -900 {lab=vbp_hi}
N -160 -900 -40 -900 {lab=vbp}
N 1240 -900 1360 -900 {lab=vbp}
N 1640 -900 1760 -900 {lab=vbp_hi}
N -400 -870 -400 -800 {lab=p1}
N 0 -870 0 -800 {lab=p1}
N -400 -800 -200 -800 {lab=p1}
N -200 -800 0 -800 {lab=p1}
N 0 -800 0 -730 {lab=p1}
N -400 -800 -400 -730 {lab=p1}
N 0 -800 200 -800 {lab=p1}
N 1200 -870 1200 -800 {lab=p2}
N 1600 -870 1600 -800 {lab=p2}
N 1200 -800 1400 -800 {lab=p2}
N 1400 -800 1600 -800 {lab=p2}
N 1200 -800 1200 -730 {lab=p2}
N 1600 -800 1600 -730 {lab=p2}
N 1000 -800 1200 -800 {lab=p2}
N -560 -700 -440 -700 {lab=vbpc_hi}
N -160 -700 -40 -700 {lab=vbpc}
N 1240 -700 1360 -700 {lab=vbpc}
N 1640 -700 1760 -700 {lab=vbpc_hi}
N -400 -700 -300 -700 {lab=avdd}
N 0 -700 110 -700 {lab=avdd}
N 1200 -700 1090 -700 {lab=avdd}
N 1600 -700 1500 -700 {lab=avdd}
N -400 -670 -400 -600 {lab=outn}
N 0 -670 0 -600 {lab=outn}
N -400 -600 0 -600 {lab=outn}
N -600 -600 -500 -600 {lab=outn}
N -500 -600 -400 -600 {lab=outn}
N 0 -600 0 -530 {lab=outn}
N 1600 -670 1600 -600 {lab=outp}
N 1200 -670 1200 -600 {lab=outp}
N 1200 -600 1600 -600 {lab=outp}
N 1600 -600 1700 -600 {lab=outp}
N 1700 -600 1800 -600 {lab=outp}
N 1200 -600 1200 -530 {lab=outp}
N -160 -500 -40 -500 {lab=inp}
N 1240 -500 1360 -500 {lab=inn}
N 0 -500 110 -500 {lab=avss}
N 1200 -500 1090 -500 {lab=avss}
N 0 -470 0 -400 {lab=s1}
N 0 -400 160 -400 {lab=s1}
N 160 -400 200 -400 {lab=s1}
N 200 -400 240 -400 {lab=s1}
N 240 -400 280 -400 {lab=s1}
N 280 -400 320 -400 {lab=s1}
N 320 -400 480 -400 {lab=s1}
N 320 -340 320 -330 {lab=n3}
N 240 -340 280 -340 {lab=n3}
N 280 -340 320 -340 {lab=n3}
N 480 -340 480 -330 {lab=n1}
N 0 -400 0 -170 {lab=s1}
N 0 -170 0 -130 {lab=s1}
N -400 -130 -400 -170 {lab=s1}
N -400 -170 0 -170 {lab=s1}
N 0 -170 120 -170 {lab=s1}
N 120 -170 120 -130 {lab=s1}
N 1200 -470 1200 -400 {lab=s2}
N 880 -400 920 -400 {lab=s2}
N 920 -400 960 -400 {lab=s2}
N 960 -400 1000 -400 {lab=s2}
N 1000 -400 1040 -400 {lab=s2}
N 1040 -400 1200 -400 {lab=s2}
N 720 -400 880 -400 {lab=s2}
N 880 -340 880 -330 {lab=n4}
N 880 -340 920 -340 {lab=n4}
N 920 -340 960 -340 {lab=n4}
N 720 -340 720 -330 {lab=n2}
N 1200 -400 1200 -170 {lab=s2}
N 1200 -170 1200 -130 {lab=s2}
N 1600 -130 1600 -170 {lab=s2}
N 1200 -170 1600 -170 {lab=s2}
N 1080 -170 1200 -170 {lab=s2}
N 1080 -170 1080 -130 {lab=s2}
N 240 -300 280 -300 {lab=vtune_hi}
N 400 -300 440 -300 {lab=vtune}
N 760 -300 800 -300 {lab=vtune}
N 920 -300 960 -300 {lab=vtune_hi}
N 320 -300 360 -300 {lab=avss}
N 480 -300 520 -300 {lab=avss}
N 680 -300 720 -300 {lab=avss}
N 840 -300 880 -300 {lab=avss}
N 320 -270 320 -200 {lab=x}
N 480 -270 480 -200 {lab=x}
N 720 -270 720 -200 {lab=x}
N 880 -270 880 -200 {lab=x}
N 320 -200 480 -200 {lab=x}
N 480 -200 600 -200 {lab=x}
N 600 -200 720 -200 {lab=x}
N 720 -200 880 -200 {lab=x}
N 600 -200 600 -150 {lab=x}
N -560 -100 -440 -100 {lab=vbn_hi}
N -160 -100 -40 -100 {lab=vbn}
N 1240 -100 1360 -100 {lab=vbn}
N 1640 -100 1760 -100 {lab=vbn_hi}
N 160 -100 600 -100 {lab=vcmc}
N 600 -100 1040 -100 {lab=vcmc}
N 600 -100 600 -60 {lab=vcmc}
N -400 -100 -400 -70 {lab=avss}
N 0 -100 0 -70 {lab=avss}
N 120 -100 120 -70 {lab=avss}
N 1080 -100 1080 -70 {lab=avss}
N 1200 -100 1200 -70 {lab=avss}
N 1600 -100 1600 -70 {lab=avss}
N -400 -70 -400 -20 {lab=avss}
N 0 -70 0 -20 {lab=avss}
N 120 -70 120 -20 {lab=avss}
N 1080 -70 1080 -20 {lab=avss}
N 1200 -70 1200 -20 {lab=avss}
N 1600 -70 1600 -20 {lab=avss}
N -600 -20 -400 -20 {lab=avss}
N -400 -20 0 -20 {lab=avss}
N 0 -20 120 -20 {lab=avss}
N 120 -20 1080 -20 {lab=avss}
N 1080 -20 1200 -20 {lab=avss}
N 1200 -20 1600 -20 {lab=avss}
C {devices/ipin.sym} -160 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1360 -500 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1800 -600 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -600 0 1 {name=p4 lab=outn}
C {devices/opin.sym} 600 -150 1 0 {name=p5 lab=x}
C {devices/ipin.sym} 600 -60 3 0 {name=p6 lab=vcmc}
C {devices/ipin.sym} -560 -320 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} -560 -260 0 0 {name=p8 lab=vtune_hi}
C {devices/ipin.sym} -160 -100 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -560 -100 0 0 {name=p10 lab=vbn_hi}
C {devices/ipin.sym} -160 -900 0 0 {name=p11 lab=vbp}
C {devices/ipin.sym} -560 -900 0 0 {name=p12 lab=vbp_hi}
C {devices/ipin.sym} -160 -700 0 0 {name=p13 lab=vbpc}
C {devices/ipin.sym} -560 -700 0 0 {name=p14 lab=vbpc_hi}
C {devices/iopin.sym} -600 -1000 0 1 {name=p15 lab=avdd}
C {devices/iopin.sym} -600 -20 0 1 {name=p16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -900 0 0 {name=M9
w=37.3u
l=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -900 0 1 {name=M10
w=37.3u
l=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -900 0 0 {name=M13
w=111.9u
l=12u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -900 0 1 {name=M14
w=111.9u
l=12u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -700 0 0 {name=M11
w=6u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -700 0 1 {name=M12
w=6u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -700 0 0 {name=M15
w=18u
l=1u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -700 0 1 {name=M16
w=18u
l=1u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -500 0 0 {name=M1
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -500 0 1 {name=M2
w=72u
l=1u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -300 0 0 {name=M3
w=6.3u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -300 0 1 {name=M4
w=6.3u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=M17
w=30.6u
l=4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 1 {name=M18
w=30.6u
l=4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=M5
w=61.7u
l=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -100 0 1 {name=M6
w=61.7u
l=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -100 0 0 {name=M19
w=185.1u
l=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -100 0 1 {name=M20
w=185.1u
l=24u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -100 0 1 {name=M7
w=11.34u
l=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -100 0 0 {name=M8
w=11.34u
l=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 480 -370 0 0 {name=R1
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 320 -370 0 0 {name=R3
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 720 -370 0 0 {name=R2
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 880 -370 0 0 {name=R4
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 280 -370 0 0 {name=R5
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -370 0 0 {name=R6
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 920 -370 0 0 {name=R7
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 -370 0 0 {name=R8
w=1u
l=35u
model=rppd
body=avss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cpara.sym} 600 -230 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 -370 0 0 {name=CW2
model=cparasitic
C=25f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1000 -370 0 0 {name=CW3
model=cparasitic
C=25f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 -770 0 0 {name=CW4
model=cparasitic
C=12f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1000 -770 0 0 {name=CW5
model=cparasitic
C=12f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1700 -570 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -500 -570 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -900 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1760 -900 0 1 {name=l2 sig_type=std_logic lab=vbp_hi}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l3 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1760 -700 0 1 {name=l4 sig_type=std_logic lab=vbpc_hi}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l6 sig_type=std_logic lab=vbn_hi}
C {devices/lab_pin.sym} -300 -700 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 110 -700 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1090 -700 0 0 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1500 -700 0 0 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 110 -500 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1090 -500 0 0 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l13 sig_type=std_logic lab=vtune_hi}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l14 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l15 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l16 sig_type=std_logic lab=vtune_hi}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l19 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l23 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 200 -740 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1000 -740 0 1 {name=l25 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1700 -540 0 1 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -500 -540 0 0 {name=l27 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} -200 -800 0 0 {name=l28 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 1400 -800 0 0 {name=l29 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 160 -400 0 0 {name=l30 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 1040 -400 0 0 {name=l31 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 320 -340 0 0 {name=l32 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 480 -340 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 720 -340 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 880 -340 0 0 {name=l35 sig_type=std_logic lab=n4}
