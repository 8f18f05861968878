v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -30 40 -30 40 30 -40 30 -40 -30 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {a} -35 -16 0 0 0.15 0.15 {}
T {b} -35 4 0 0 0.15 0.15 {}
T {y} 35 -6 0 1 0.15 0.15 {}
T {@symname} -30 -26 0 0 0.15 0.15 {}
T {@name} -30 16 0 0 0.15 0.15 {}
