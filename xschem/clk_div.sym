v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ck0 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ck180 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=rst_n dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=ck2_0 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ck2_180 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=ck4 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=clk_word dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {ck0} -75 -36 0 0 0.15 0.15 {}
T {ck180} -75 -16 0 0 0.15 0.15 {}
T {rst_n} -75 4 0 0 0.15 0.15 {}
T {ck2_0} 75 -36 0 1 0.15 0.15 {}
T {ck2_180} 75 -16 0 1 0.15 0.15 {}
T {ck4} 75 4 0 1 0.15 0.15 {}
T {clk_word} 75 24 0 1 0.15 0.15 {}
T {vdd} -8 -46 0 0 0.15 0.15 {}
T {vss} -8 34 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} -30 54 0 0 0.2 0.2 {}
