v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="tcleval(@name @pinlist pmos_lvt l=20n nfin=@nfin nf=@nf adej=[expr ( @nf + 1) / 2 * @nfin * 918]e-18 asej=[expr ( @nf / 2 + 1) * @nfin * 918]e-18 pdej=[expr ( @nf + 1) / 2 * (54 * @nfin + 68)]e-9 psej=[expr ( @nf / 2 + 1) * (54 * @nfin + 68)]e-9)"
template="name=N1 nfin=2 nf=1"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=inout}
T {@name nfin=@nfin nf=@nf} 25 -15 0 0 0.2 0.2 {}
