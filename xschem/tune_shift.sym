v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=A1
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 80 -40 100 {}
L 4 0 80 0 100 {}
L 4 40 80 40 100 {}
L 4 0 -100 0 -80 {}
L 4 60 80 60 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=x dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=xref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vtune dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=fb dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=out_hi dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=fsel dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vbn dir=in}
B 5 37.5 97.5 42.5 102.5 {name=vbp dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=avss dir=inout}
T {@symname} -45 -8 0 0 0.2 0.2 {}
T {@name} 10 -75 0 0 0.2 0.2 {}
T {x} -76 -67 0 0 0.15 0.15 {layer=7}
T {xref} -76 -27 0 0 0.15 0.15 {layer=7}
T {vtune} -76 13 0 0 0.15 0.15 {layer=7}
T {fb} -76 53 0 0 0.15 0.15 {layer=7}
T {out} 50 -27 0 0 0.15 0.15 {layer=7}
T {out_hi} 36 13 0 0 0.15 0.15 {layer=7}
T {fsel} -52 65 0 0 0.15 0.15 {layer=7}
T {vbn} -10 65 0 0 0.15 0.15 {layer=7}
T {vbp} 30 65 0 0 0.15 0.15 {layer=7}
T {avss} 52 65 0 0 0.15 0.15 {layer=7}
T {avdd} 4 -78 0 0 0.15 0.15 {layer=7}
