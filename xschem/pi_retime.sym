v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d6 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d5 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d4 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d3 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=d2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=d1 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=d0 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=ck dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=q6 dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=q5 dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=q4 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=q3 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=q2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=q1 dir=out}
B 5 77.5 47.5 82.5 52.5 {name=q0 dir=out}
B 5 77.5 67.5 82.5 72.5 {name=select_i dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {d6} -75 -76 0 0 0.15 0.15 {}
T {d5} -75 -56 0 0 0.15 0.15 {}
T {d4} -75 -36 0 0 0.15 0.15 {}
T {d3} -75 -16 0 0 0.15 0.15 {}
T {d2} -75 4 0 0 0.15 0.15 {}
T {d1} -75 24 0 0 0.15 0.15 {}
T {d0} -75 44 0 0 0.15 0.15 {}
T {ck} -75 64 0 0 0.15 0.15 {}
T {q6} 75 -76 0 1 0.15 0.15 {}
T {q5} 75 -56 0 1 0.15 0.15 {}
T {q4} 75 -36 0 1 0.15 0.15 {}
T {q3} 75 -16 0 1 0.15 0.15 {}
T {q2} 75 4 0 1 0.15 0.15 {}
T {q1} 75 24 0 1 0.15 0.15 {}
T {q0} 75 44 0 1 0.15 0.15 {}
T {select_i} 75 64 0 1 0.15 0.15 {}
T {vdd} -8 -86 0 0 0.15 0.15 {}
T {vss} -8 74 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 94 0 0 0.2 0.2 {}
