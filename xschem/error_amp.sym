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
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -30 45 -30 60 {}
L 4 30 45 30 60 {}
L 4 0 -30 0 -60 {}
L 4 0 30 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -32.5 57.5 -27.5 62.5 {name=vbn dir=in}
B 5 27.5 57.5 32.5 62.5 {name=vbn_hi dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=avdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=avss dir=inout}
T {+} -55 -32 0 0 0.25 0.25 {}
T {-} -55 8 0 0 0.25 0.25 {}
T {@symname} -45 -8 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {inp} -78 -37 0 0 0.15 0.15 {layer=7}
T {inn} -78 23 0 0 0.15 0.15 {layer=7}
T {out} 64 -16 0 0 0.15 0.15 {layer=7}
T {vbn} -55 62 0 0 0.15 0.15 {layer=7}
T {vbn_hi} 34 62 0 0 0.15 0.15 {layer=7}
T {avdd} 4 -58 0 0 0.15 0.15 {layer=7}
T {avss} 4 48 0 0 0.15 0.15 {layer=7}
