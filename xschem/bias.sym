v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=vbcg dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=vbn_ctle dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn_sum dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn_dac dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {iref} -75 -76 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {vbcg} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {vbn_ctle} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {vbn_sum} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {vbn_dac} 75 -16 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
