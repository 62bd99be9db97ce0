v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica node, 5.4 pF} -20 -160 0 0 0.22 0.22 {}
T {VP hold, 5 pF
to AVDD so the pMOS Vgs
rides supply steps} 480 -250 0 0 0.22 0.22 {}
T {VTUNE loop cap, 1.2 pF, beside several
pF of triode gates. Half of it stands in
for gm1's gates, which tune_shift drives,
so the tuning loop starts up as before} 700 -250 0 0 0.22 0.22 {}
T {master output, 2 pF} 1060 -160 0 0 0.22 0.22 {}
T {matched to C4} 1420 -160 0 0 0.22 0.22 {}
T {CW1 to CW5: estimated wire loads} -200 160 0 0 0.22 0.22 {layer=8}
N -80 -100 0 -100 {lab=r}
N 0 -100 120 -100 {lab=r}
N 0 -100 0 -30 {lab=r}
N 120 -100 120 -30 {lab=r}
N 280 -220 360 -220 {lab=avdd}
N 360 -220 360 -190 {lab=avdd}
N 360 -130 360 -100 {lab=vp}
N 280 -100 360 -100 {lab=vp}
N 360 -100 480 -100 {lab=vp}
N 480 -100 480 -30 {lab=vp}
N 640 -100 720 -100 {lab=vtune}
N 720 -100 840 -100 {lab=vtune}
N 720 -100 720 -30 {lab=vtune}
N 840 -100 840 -30 {lab=vtune}
N 1000 -100 1080 -100 {lab=mp}
N 1080 -100 1200 -100 {lab=mp}
N 1080 -100 1080 -30 {lab=mp}
N 1200 -100 1200 -30 {lab=mp}
N 1360 -100 1440 -100 {lab=mn}
N 1440 -100 1560 -100 {lab=mn}
N 1440 -100 1440 -30 {lab=mn}
N 1560 -100 1560 -30 {lab=mn}
N 0 30 0 100 {lab=avss}
N 120 30 120 100 {lab=avss}
N 480 30 480 100 {lab=avss}
N 720 30 720 100 {lab=avss}
N 840 30 840 100 {lab=avss}
N 1080 30 1080 100 {lab=avss}
N 1200 30 1200 100 {lab=avss}
N 1440 30 1440 100 {lab=avss}
N 1560 30 1560 100 {lab=avss}
N -200 100 0 100 {lab=avss}
N 0 100 120 100 {lab=avss}
N 120 100 480 100 {lab=avss}
N 480 100 720 100 {lab=avss}
N 720 100 840 100 {lab=avss}
N 840 100 1080 100 {lab=avss}
N 1080 100 1200 100 {lab=avss}
N 1200 100 1440 100 {lab=avss}
N 1440 100 1560 100 {lab=avss}
C {devices/iopin.sym} -80 -100 0 1 {name=p1 lab=r}
C {devices/iopin.sym} 280 -100 0 1 {name=p2 lab=vp}
C {devices/iopin.sym} 640 -100 0 1 {name=p3 lab=vtune}
C {devices/iopin.sym} 1000 -100 0 1 {name=p4 lab=mp}
C {devices/iopin.sym} 1360 -100 0 1 {name=p5 lab=mn}
C {devices/iopin.sym} -200 100 0 1 {name=p6 lab=avss}
C {devices/iopin.sym} 280 -220 0 1 {name=p7 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 -160 0 0 {name=C2
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C4
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C5
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
