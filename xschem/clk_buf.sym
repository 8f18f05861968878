v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ckin dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=ck dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ckb dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {ckin} -75 -16 0 0 0.15 0.15 {}
T {ck} 75 -16 0 1 0.15 0.15 {}
T {ckb} 75 4 0 1 0.15 0.15 {}
T {vdd} -8 -26 0 0 0.15 0.15 {}
T {vss} -8 14 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 34 0 0 0.2 0.2 {}
