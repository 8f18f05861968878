v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
B 5 -52.5 -32.5 -47.5 -27.5 {name=inphase dir=in}
B 5 -52.5 -12.5 -47.5 -7.5 {name=quadrature dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=unit dir=in}
B 5 -52.5 27.5 -47.5 32.5 {name=unit_b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=mix dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {inphase} -45 -36 0 0 0.15 0.15 {}
T {quadrature} -45 -16 0 0 0.15 0.15 {}
T {unit} -45 4 0 0 0.15 0.15 {}
T {unit_b} -45 24 0 0 0.15 0.15 {}
T {mix} 45 -6 0 1 0.15 0.15 {}
T {@symname} -40 -46 0 0 0.15 0.15 {}
T {@name} -40 36 0 0 0.15 0.15 {}
