v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -35 -26 0 0 0.15 0.15 {}
T {b} -35 -6 0 0 0.15 0.15 {}
T {c} -35 14 0 0 0.15 0.15 {}
T {y} 35 -6 0 1 0.15 0.15 {}
T {@symname} -30 -36 0 0 0.15 0.15 {}
T {@name} -30 26 0 0 0.15 0.15 {}
