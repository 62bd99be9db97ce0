v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A2 per side, 37 units of 0.17 pF,
sized with the cells' own load and
the drawn wiring to centre Q} -20 -160 0 0 0.22 0.22 {}
T {matched to C1} 340 -160 0 0 0.22 0.22 {}
T {B2 per side, 8 units, 1.4 pF
the ADC adds 2 pF outside} 700 -175 0 0 0.22 0.22 {}
T {matched to C3} 1060 -160 0 0 0.22 0.22 {}
T {CW1 to CW4: wire loads of the drawn
layout, ap to an coupling counted twice} -200 160 0 0 0.22 0.22 {layer=8}
N -80 -100 0 -100 {lab=ap}
N 0 -100 120 -100 {lab=ap}
N 0 -100 0 -30 {lab=ap}
N 120 -100 120 -30 {lab=ap}
N 280 -100 360 -100 {lab=an}
N 360 -100 480 -100 {lab=an}
N 360 -100 360 -30 {lab=an}
N 480 -100 480 -30 {lab=an}
N 640 -100 720 -100 {lab=bp}
N 720 -100 840 -100 {lab=bp}
N 720 -100 720 -30 {lab=bp}
N 840 -100 840 -30 {lab=bp}
N 1000 -100 1080 -100 {lab=bn}
N 1080 -100 1200 -100 {lab=bn}
N 1080 -100 1080 -30 {lab=bn}
N 1200 -100 1200 -30 {lab=bn}
N 0 30 0 100 {lab=avss}
N 120 30 120 100 {lab=avss}
N 360 30 360 100 {lab=avss}
N 480 30 480 100 {lab=avss}
N 720 30 720 100 {lab=avss}
N 840 30 840 100 {lab=avss}
N 1080 30 1080 100 {lab=avss}
N 1200 30 1200 100 {lab=avss}
N -200 100 0 100 {lab=avss}
N 0 100 120 100 {lab=avss}
N 120 100 360 100 {lab=avss}
N 360 100 480 100 {lab=avss}
N 480 100 720 100 {lab=avss}
N 720 100 840 100 {lab=avss}
N 840 100 1080 100 {lab=avss}
N 1080 100 1200 100 {lab=avss}
C {devices/iopin.sym} -80 -100 0 1 {name=p1 lab=ap}
C {devices/iopin.sym} 280 -100 0 1 {name=p2 lab=an}
C {devices/iopin.sym} 640 -100 0 1 {name=p3 lab=bp}
C {devices/iopin.sym} 1000 -100 0 1 {name=p4 lab=bn}
C {devices/iopin.sym} -200 100 0 1 {name=p5 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=10.62u
l=10.62u
m=37
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C2
model=cap_cmim
w=10.62u
l=10.62u
m=37
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3
model=cap_cmim
w=10.62u
l=10.62u
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C4
model=cap_cmim
w=10.62u
l=10.62u
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=CW1
model=cparasitic
C=490f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CW2
model=cparasitic
C=490f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=CW3
model=cparasitic
C=190f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW4
model=cparasitic
C=190f
spiceprefix=X
}
