v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=outn dir=out}
B 5 -32.5 -82.5 -27.5 -77.5 {name=code3 dir=in}
B 5 -12.5 -82.5 -7.5 -77.5 {name=code2 dir=in}
B 5 7.5 -82.5 12.5 -77.5 {name=code1 dir=in}
B 5 27.5 -82.5 32.5 -77.5 {name=code0 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=vbn dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {inp} -75 -46 0 0 0.15 0.15 {}
T {inn} -75 34 0 0 0.15 0.15 {}
T {outp} 75 -46 0 1 0.15 0.15 {}
T {outn} 75 34 0 1 0.15 0.15 {}
T {code3} -34 -75 1 0 0.15 0.15 {}
T {code2} -14 -75 1 0 0.15 0.15 {}
T {code1} 6 -75 1 0 0.15 0.15 {}
T {code0} 26 -75 1 0 0.15 0.15 {}
T {vbn} -44 75 3 0 0.15 0.15 {}
T {vdd} 56 -75 1 0 0.15 0.15 {}
T {vss} 36 75 3 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
