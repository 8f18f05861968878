v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inn dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=out}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vgp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vgn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbcg dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -90 -80 -90 {}
T {inp} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
T {inn} -75 -76 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {outp} 75 -96 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {outn} 75 -76 0 1 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {vgp} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {vgn} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {vbcg} -75 -16 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
