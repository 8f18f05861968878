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
B 5 -82.5 -102.5 -77.5 -97.5 {name=ckq0 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ckq90 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ckq180 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ckq270 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code6 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=code5 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=code4 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=code3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=code2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=code1 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=code0 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=ckp dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=ckn dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ckq0} -75 -106 0 0 0.15 0.15 {}
T {ckq90} -75 -86 0 0 0.15 0.15 {}
T {ckq180} -75 -66 0 0 0.15 0.15 {}
T {ckq270} -75 -46 0 0 0.15 0.15 {}
T {code6} -75 -26 0 0 0.15 0.15 {}
T {code5} -75 -6 0 0 0.15 0.15 {}
T {code4} -75 14 0 0 0.15 0.15 {}
T {code3} -75 34 0 0 0.15 0.15 {}
T {code2} -75 54 0 0 0.15 0.15 {}
T {code1} -75 74 0 0 0.15 0.15 {}
T {code0} -75 94 0 0 0.15 0.15 {}
T {ckp} 75 -106 0 1 0.15 0.15 {}
T {ckn} 75 -86 0 1 0.15 0.15 {}
T {vdd} -8 -116 0 0 0.15 0.15 {}
T {vss} -8 104 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 124 0 0 0.2 0.2 {}
