v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=code4 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=code3 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=code2 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=code1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=code0 dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=vgp dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=vgn dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbn dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -100 -110 -80 -110 {}
T {code4} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
T {code3} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
T {code2} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {code1} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {code0} -75 -36 0 0 0.15 0.15 {}
L 4 80 -110 100 -110 {}
T {vgp} 75 -116 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {vgn} 75 -96 0 1 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {vbn} -75 -16 0 0 0.15 0.15 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
L 4 0 160 0 140 {}
T {vss} 5 125 0 0 0.15 0.15 {}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
