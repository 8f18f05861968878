v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=s dir=in}
T {s} -52 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=r dir=in}
T {r} -52 14 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
T {q} 52 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
T {qb} 52 14 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=vdd dir=inout}
T {vdd} 52 34 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=vss dir=inout}
T {vss} 52 54 0 1 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
