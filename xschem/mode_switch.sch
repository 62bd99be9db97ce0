v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FSEL complement for the
pass switches, AVDD levels} -60 -380 0 0 0.22 0.22 {}
T {VTUNE_HI: VTUNE at FSEL = 0, AVSS at 1
the switches carry gate charge only,
so small devices do} 300 -420 0 0 0.22 0.22 {}
T {VBN_HI: VBN or AVSS} 620 -340 0 0 0.22 0.22 {}
T {VBP_HI: AVDD or VBP} 920 -340 0 0 0.22 0.22 {}
T {VBPC_HI: AVDD or VBPC} 1220 -340 0 0 0.22 0.22 {}
T {VBPC sits under a pMOS threshold
at 3.0 V, so an nMOS passes it} 1440 -40 0 0 0.22 0.22 {}
N -100 -300 100 -300 {lab=avdd}
N 100 -300 1000 -300 {lab=avdd}
N 1000 -300 1300 -300 {lab=avdd}
N -100 40 100 40 {lab=avss}
N 100 40 400 40 {lab=avss}
N 400 40 700 40 {lab=avss}
N 100 -230 100 -300 {lab=avdd}
N 100 -200 100 -230 {lab=avdd}
N 100 -170 100 -130 {lab=fselb}
N 100 -130 100 -90 {lab=fselb}
N 100 -130 200 -130 {lab=fselb}
N 60 -200 60 -130 {lab=fsel}
N 60 -130 60 -60 {lab=fsel}
N -40 -130 60 -130 {lab=fsel}
N 100 -60 100 -30 {lab=avss}
N 100 -30 100 40 {lab=avss}
N 400 -260 400 -230 {lab=vtune}
N 400 -200 440 -200 {lab=avdd}
N 400 -170 400 -130 {lab=vtune_hi}
N 400 -130 400 -90 {lab=vtune_hi}
N 400 -130 480 -130 {lab=vtune_hi}
N 320 -200 360 -200 {lab=fsel}
N 320 -60 360 -60 {lab=fsel}
N 400 -60 400 -30 {lab=avss}
N 400 -30 400 40 {lab=avss}
N 700 -260 700 -230 {lab=vbn}
N 700 -200 740 -200 {lab=avss}
N 700 -170 700 -130 {lab=vbn_hi}
N 700 -130 700 -90 {lab=vbn_hi}
N 700 -130 780 -130 {lab=vbn_hi}
N 620 -200 660 -200 {lab=fselb}
N 620 -60 660 -60 {lab=fsel}
N 700 -60 700 -30 {lab=avss}
N 700 -30 700 40 {lab=avss}
N 1000 -230 1000 -300 {lab=avdd}
N 1000 -200 1000 -230 {lab=avdd}
N 1000 -170 1000 -130 {lab=vbp_hi}
N 1000 -130 1000 -90 {lab=vbp_hi}
N 1000 -130 1080 -130 {lab=vbp_hi}
N 920 -200 960 -200 {lab=fselb}
N 1000 -30 1000 0 {lab=vbp}
N 1000 -60 1040 -60 {lab=avdd}
N 920 -60 960 -60 {lab=fsel}
N 1300 -230 1300 -300 {lab=avdd}
N 1300 -200 1300 -230 {lab=avdd}
N 1300 -170 1300 -130 {lab=vbpc_hi}
N 1300 -130 1300 -90 {lab=vbpc_hi}
N 1300 -130 1380 -130 {lab=vbpc_hi}
N 1220 -200 1260 -200 {lab=fselb}
N 1300 -30 1300 0 {lab=vbpc}
N 1300 -60 1340 -60 {lab=avdd}
N 1220 -60 1260 -60 {lab=fsel}
N 1380 -130 1420 -130 {lab=vbpc_hi}
N 1420 -130 1420 -90 {lab=vbpc_hi}
N 1420 -30 1420 0 {lab=vbpc}
N 1300 0 1420 0 {lab=vbpc}
N 1420 -60 1460 -60 {lab=avss}
N 1380 -60 1380 -100 {lab=fselb}
C {devices/ipin.sym} -40 -130 0 0 {name=p1 lab=fsel}
C {devices/opin.sym} 200 -130 0 0 {name=p2 lab=fselb}
C {devices/ipin.sym} 400 -260 1 0 {name=p3 lab=vtune}
C {devices/opin.sym} 480 -130 0 0 {name=p4 lab=vtune_hi}
C {devices/ipin.sym} 700 -260 1 0 {name=p5 lab=vbn}
C {devices/opin.sym} 780 -130 0 0 {name=p6 lab=vbn_hi}
C {devices/ipin.sym} 1000 0 3 0 {name=p7 lab=vbp}
C {devices/opin.sym} 1080 -130 0 0 {name=p8 lab=vbp_hi}
C {devices/ipin.sym} 1300 0 3 0 {name=p9 lab=vbpc}
C {devices/opin.sym} 1380 -130 0 0 {name=p10 lab=vbpc_hi}
C {devices/iopin.sym} -100 -300 0 1 {name=p11 lab=avdd}
C {devices/iopin.sym} -100 40 0 1 {name=p12 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -200 0 0 {name=MP1
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -60 0 0 {name=MN1
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MP2
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -60 0 0 {name=MN2
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -200 0 0 {name=MN3
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=MN4
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -200 0 0 {name=MP4
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -60 0 0 {name=MP3
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -200 0 0 {name=MP6
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -60 0 0 {name=MP5
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l2 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l3 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l4 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l5 sig_type=std_logic lab=fselb}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l6 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l7 sig_type=std_logic lab=fselb}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l9 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l10 sig_type=std_logic lab=fselb}
C {devices/lab_pin.sym} 1340 -60 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l12 sig_type=std_logic lab=fsel}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l13 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l14 sig_type=std_logic lab=fselb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MN5
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
