v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -130 80 -130 80 130 -80 130 -80 -130 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=ckq0 dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=ckq90 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ckq180 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ckq270 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=code6 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=code5 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=code4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=code3 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=code2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=code1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=code0 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=select_i dir=in}
B 5 77.5 -112.5 82.5 -107.5 {name=ckp dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=ckn dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {ckq0} -75 -116 0 0 0.15 0.15 {}
T {ckq90} -75 -96 0 0 0.15 0.15 {}
T {ckq180} -75 -76 0 0 0.15 0.15 {}
T {ckq270} -75 -56 0 0 0.15 0.15 {}
T {code6} -75 -36 0 0 0.15 0.15 {}
T {code5} -75 -16 0 0 0.15 0.15 {}
T {code4} -75 4 0 0 0.15 0.15 {}
T {code3} -75 24 0 0 0.15 0.15 {}
T {code2} -75 44 0 0 0.15 0.15 {}
T {code1} -75 64 0 0 0.15 0.15 {}
T {code0} -75 84 0 0 0.15 0.15 {}
T {select_i} -75 104 0 0 0.15 0.15 {}
T {ckp} 75 -116 0 1 0.15 0.15 {}
T {ckn} 75 -96 0 1 0.15 0.15 {}
T {vdd} -8 -126 0 0 0.15 0.15 {}
T {vss} -8 114 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 134 0 0 0.2 0.2 {}
