v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower bias, 0.7 uA from VBP} -1330 -880 0 0 0.22 0.22 {}
T {matched to MB1} -940 -880 0 0 0.22 0.22 {}
T {pMOS followers lift X and Xref
by about 1.1 V into the pairs' range,
bulk on source so both lifts match} -1330 -560 0 0 0.22 0.22 {}
T {matched to MF1} -900 -560 0 0 0.22 0.22 {}
T {mirror load, W/L 0.5 for a low Vsg,
so the VTUNE pair stays saturated
with its gates at AVDD - 0.1 V} -560 -860 0 0 0.22 0.22 {}
T {matched to M7} -30 -860 0 0 0.22 0.22 {}
T {X pair, 1u/32u: 5/4 the W/L and the
current of the VTUNE pair, so OUT moves
1.25 V a volt of X, which the triode
devices' body effect needs} -780 -320 0 0 0.22 0.22 {}
T {matched to M1} -500 -480 0 0 0.22 0.22 {}
T {VTUNE pair, long and narrow for a gm
near 0.65 uS, so the loop crosses over
near 40 kHz, far under the 2 MHz
ripple that X carries at full swing} -240 -320 0 0 0.22 0.22 {}
T {matched to M3} 80 -480 0 0 0.22 0.22 {}
T {tails from VBN, 0.28 and 0.22 uA,
in the pairs' 5:4} -500 -150 0 0 0.22 0.22 {}
T {Miller cap, 2.4 pF} 90 -530 0 0 0.22 0.22 {}
T {plain pMOS output, its gate can be
clamped to AVDD; W/L 16 at the load's
current density, and it reaches
AVDD - 0.05 V} 420 -890 0 0 0.22 0.22 {}
T {sink, 10 uA from VBN, so 1/gm of M9
holds near 0.2 mV the 2 MHz ripple that
gm1's triode channels couple onto OUT} 420 -150 0 0 0.22 0.22 {}
T {OUT_HI: OUT at FSEL = 0, AVSS at 1,
as the mode switch makes VTUNE_HI} 620 -420 0 0 0.22 0.22 {}
T {CW1 to CW6: estimated wire loads} -1300 160 0 0 0.22 0.22 {layer=8}
N -1300 -900 -1200 -900 {lab=avdd}
N -1200 -900 -960 -900 {lab=avdd}
N -960 -900 -300 -900 {lab=avdd}
N -300 -900 -60 -900 {lab=avdd}
N -60 -900 400 -900 {lab=avdd}
N -1200 -850 -1200 -900 {lab=avdd}
N -960 -850 -960 -900 {lab=avdd}
N -300 -810 -300 -900 {lab=avdd}
N -60 -810 -60 -900 {lab=avdd}
N 400 -810 400 -900 {lab=avdd}
N -1300 -820 -1240 -820 {lab=vbp}
N -1040 -820 -1000 -820 {lab=vbp}
N -1200 -820 -1160 -820 {lab=avdd}
N -960 -820 -920 -820 {lab=avdd}
N -1200 -790 -1200 -720 {lab=sx}
N -1200 -720 -1200 -650 {lab=sx}
N -1200 -720 -1160 -720 {lab=sx}
N -1160 -720 -1120 -720 {lab=sx}
N -1200 -620 -1160 -620 {lab=sx}
N -1160 -620 -1160 -720 {lab=sx}
N -960 -790 -960 -720 {lab=sr}
N -960 -720 -960 -650 {lab=sr}
N -960 -720 -920 -720 {lab=sr}
N -920 -720 -880 -720 {lab=sr}
N -960 -620 -920 -620 {lab=sr}
N -920 -620 -920 -720 {lab=sr}
N -1300 -620 -1240 -620 {lab=x}
N -1060 -620 -1000 -620 {lab=xref}
N -1200 -590 -1200 100 {lab=avss}
N -960 -590 -960 100 {lab=avss}
N -260 -780 -180 -780 {lab=d1}
N -180 -780 -100 -780 {lab=d1}
N -180 -780 -180 -700 {lab=d1}
N -300 -700 -180 -700 {lab=d1}
N -300 -750 -300 -700 {lab=d1}
N -300 -700 -300 -560 {lab=d1}
N -300 -780 -360 -780 {lab=avdd}
N -60 -780 0 -780 {lab=avdd}
N -460 -560 -380 -560 {lab=d1}
N -380 -560 -300 -560 {lab=d1}
N -300 -560 -140 -560 {lab=d1}
N -460 -450 -460 -560 {lab=d1}
N -140 -450 -140 -560 {lab=d1}
N -620 -620 -60 -620 {lab=d2}
N -60 -620 20 -620 {lab=d2}
N 20 -620 100 -620 {lab=d2}
N 100 -620 200 -620 {lab=d2}
N 200 -620 300 -620 {lab=d2}
N -620 -450 -620 -620 {lab=d2}
N -60 -750 -60 -620 {lab=d2}
N 20 -450 20 -620 {lab=d2}
N 300 -620 300 -780 {lab=d2}
N 300 -780 360 -780 {lab=d2}
N 200 -620 200 -590 {lab=d2}
N -700 -420 -660 -420 {lab=sx}
N -420 -420 -380 -420 {lab=sr}
N -260 -420 -180 -420 {lab=fb}
N 60 -420 120 -420 {lab=vtune}
N -620 -420 -580 -420 {lab=avss}
N -460 -420 -500 -420 {lab=avss}
N -140 -420 -100 -420 {lab=avss}
N 20 -420 -20 -420 {lab=avss}
N -620 -390 -620 -340 {lab=t1}
N -620 -340 -540 -340 {lab=t1}
N -540 -340 -460 -340 {lab=t1}
N -460 -340 -460 -390 {lab=t1}
N -540 -340 -540 -230 {lab=t1}
N -140 -390 -140 -340 {lab=t2}
N -140 -340 -60 -340 {lab=t2}
N -60 -340 20 -340 {lab=t2}
N 20 -340 20 -390 {lab=t2}
N -60 -340 -60 -230 {lab=t2}
N -700 -200 -580 -200 {lab=vbn}
N -140 -200 -100 -200 {lab=vbn}
N 320 -200 360 -200 {lab=vbn}
N -540 -200 -500 -200 {lab=avss}
N -60 -200 -20 -200 {lab=avss}
N 400 -200 440 -200 {lab=avss}
N -540 -170 -540 100 {lab=avss}
N -60 -170 -60 100 {lab=avss}
N 400 -170 400 100 {lab=avss}
N 400 -780 440 -780 {lab=avdd}
N 400 -750 400 -480 {lab=out}
N 400 -480 400 -230 {lab=out}
N 200 -530 200 -480 {lab=out}
N 200 -480 400 -480 {lab=out}
N 400 -480 480 -480 {lab=out}
N 480 -480 600 -480 {lab=out}
N 600 -480 720 -480 {lab=out}
N 600 -410 600 -480 {lab=out}
N 520 -380 560 -380 {lab=fsel}
N 600 -380 640 -380 {lab=avdd}
N 600 -350 600 -300 {lab=out_hi}
N 600 -300 600 -270 {lab=out_hi}
N 600 -300 680 -300 {lab=out_hi}
N 680 -300 720 -300 {lab=out_hi}
N 480 -240 560 -240 {lab=fsel}
N 600 -240 640 -240 {lab=avss}
N 600 -210 600 100 {lab=avss}
N -1300 100 -1200 100 {lab=avss}
N -1200 100 -960 100 {lab=avss}
N -960 100 -540 100 {lab=avss}
N -540 100 -60 100 {lab=avss}
N -60 100 400 100 {lab=avss}
N 400 100 600 100 {lab=avss}
C {devices/ipin.sym} -1300 -620 0 0 {name=p1 lab=x}
C {devices/ipin.sym} -1060 -620 0 0 {name=p2 lab=xref}
C {devices/ipin.sym} 120 -420 0 1 {name=p3 lab=vtune}
C {devices/ipin.sym} -260 -420 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 720 -480 0 0 {name=p5 lab=out}
C {devices/opin.sym} 720 -300 0 0 {name=p6 lab=out_hi}
C {devices/ipin.sym} 480 -240 0 0 {name=p7 lab=fsel}
C {devices/ipin.sym} -700 -200 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -1300 -820 0 0 {name=p9 lab=vbp}
C {devices/iopin.sym} -1300 -900 0 1 {name=p10 lab=avdd}
C {devices/iopin.sym} -1300 100 0 1 {name=p11 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 -820 0 0 {name=MB1
w=1u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 -820 0 0 {name=MB2
w=1u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 -620 0 0 {name=MF1
w=1u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 -620 0 0 {name=MF2
w=1u
l=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -780 0 1 {name=M7
w=4u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -780 0 0 {name=M8
w=4u
l=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 -420 0 0 {name=M1
w=1u
l=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -420 0 1 {name=M2
w=1u
l=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -420 0 0 {name=M3
w=1u
l=40u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -420 0 1 {name=M4
w=1u
l=40u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -200 0 0 {name=M5
w=1u
l=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -200 0 0 {name=M6
w=1u
l=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -780 0 0 {name=M9
w=64u
l=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=M10
w=8u
l=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 -560 0 0 {name=CC
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -380 0 0 {name=M11
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -240 0 0 {name=M12
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -1120 -690 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -880 -690 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -380 -530 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 100 -590 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 -450 0 0 {name=CW5
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 680 -270 0 0 {name=CW6
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} -1040 -820 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1160 -820 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -920 -820 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -360 -780 0 0 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 0 -780 0 1 {name=l5 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 440 -780 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -700 -420 0 0 {name=l7 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l8 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l9 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -500 -420 0 0 {name=l10 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -100 -420 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l12 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -500 -200 0 1 {name=l15 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l16 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l18 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l20 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -1120 -660 0 1 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -880 -660 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l23 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 -560 0 1 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l25 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_wire.sym} -1120 -720 0 0 {name=l27 sig_type=std_logic lab=sx}
C {devices/lab_wire.sym} -880 -720 0 0 {name=l28 sig_type=std_logic lab=sr}
C {devices/lab_wire.sym} -380 -560 0 0 {name=l29 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 100 -620 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} -540 -340 0 0 {name=l31 sig_type=std_logic lab=t1}
C {devices/lab_wire.sym} -60 -340 0 0 {name=l32 sig_type=std_logic lab=t2}
