v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -150 -100 150 -100 150 100 -150 100 -150 -100 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inp dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=fbp dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=fbn dir=in}
B 5 -132.5 97.5 -127.5 102.5 {name=tap5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=tap4 dir=in}
B 5 -72.5 97.5 -67.5 102.5 {name=tap3 dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=tap2 dir=in}
B 5 -12.5 97.5 -7.5 102.5 {name=tap1 dir=in}
B 5 17.5 97.5 22.5 102.5 {name=tap0 dir=in}
B 5 47.5 97.5 52.5 102.5 {name=tap_sign dir=in}
B 5 77.5 97.5 82.5 102.5 {name=vbn dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 127.5 97.5 132.5 102.5 {name=vss dir=inout}
T {inp} -145 -67 0 0 0.2 0.2 {}
T {inn} -145 -27 0 0 0.2 0.2 {}
T {fbp} -145 13 0 0 0.2 0.2 {}
T {fbn} -145 53 0 0 0.2 0.2 {}
T {outp} 145 -27 0 1 0.2 0.2 {}
T {outn} 145 13 0 1 0.2 0.2 {}
T {tap5} -137 95 3 1 0.2 0.2 {}
T {tap4} -107 95 3 1 0.2 0.2 {}
T {tap3} -77 95 3 1 0.2 0.2 {}
T {tap2} -47 95 3 1 0.2 0.2 {}
T {tap1} -17 95 3 1 0.2 0.2 {}
T {tap0} 13 95 3 1 0.2 0.2 {}
T {tap_sign} 43 95 3 1 0.2 0.2 {}
T {vbn} 73 95 3 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 125 80 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 -10 0 0 0.2 0.2 {}
