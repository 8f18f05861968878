v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=row_equal dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=column dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=row_above dir=in}
B 5 47.5 -12.5 52.5 -7.5 {name=unit_b dir=out}
B 5 47.5 7.5 52.5 12.5 {name=unit dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {row_equal} -45 -26 0 0 0.15 0.15 {}
T {column} -45 -6 0 0 0.15 0.15 {}
T {row_above} -45 14 0 0 0.15 0.15 {}
T {unit_b} 45 -16 0 1 0.15 0.15 {}
T {unit} 45 4 0 1 0.15 0.15 {}
T {@symname} -40 -36 0 0 0.15 0.15 {}
T {@name} -40 26 0 0 0.15 0.15 {}
