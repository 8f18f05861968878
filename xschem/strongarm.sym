v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 220 -60 220 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
T {inp} -52 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
T {inn} -52 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=clk dir=in}
T {clk} -52 34 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=outp dir=out}
T {outp} 52 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
T {outn} 52 14 0 1 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=trim6 dir=in}
T {trim6} -52 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=trim5 dir=in}
T {trim5} -52 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=trim4 dir=in}
T {trim4} -52 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=trim3 dir=in}
T {trim3} -52 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=trim2 dir=in}
T {trim2} -52 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=trim1 dir=in}
T {trim1} -52 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=trim0 dir=in}
T {trim0} -52 174 0 0 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=vdd dir=inout}
T {vdd} 52 34 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=vss dir=inout}
T {vss} 52 54 0 1 0.15 0.15 {}
T {@symname} -30 225 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
