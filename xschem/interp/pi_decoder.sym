v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -180 60 -180 60 180 -60 180 -60 -180 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=code5 dir=in}
B 5 -62.5 -142.5 -57.5 -137.5 {name=code5_b dir=in}
B 5 -62.5 -122.5 -57.5 -117.5 {name=code4 dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=code4_b dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=code3 dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=code3_b dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=code2 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=code1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=code0 dir=in}
B 5 57.5 -162.5 62.5 -157.5 {name=column7 dir=out}
B 5 57.5 -142.5 62.5 -137.5 {name=column6 dir=out}
B 5 57.5 -122.5 62.5 -117.5 {name=column5 dir=out}
B 5 57.5 -102.5 62.5 -97.5 {name=column4 dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=column3 dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=column2 dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=column1 dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=column0 dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=row_equal3 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=row_equal2 dir=out}
B 5 57.5 37.5 62.5 42.5 {name=row_equal1 dir=out}
B 5 57.5 57.5 62.5 62.5 {name=row_equal0 dir=out}
B 5 57.5 77.5 62.5 82.5 {name=row_above3 dir=out}
B 5 57.5 97.5 62.5 102.5 {name=row_above2 dir=out}
B 5 57.5 117.5 62.5 122.5 {name=row_above1 dir=out}
B 5 57.5 137.5 62.5 142.5 {name=row_above0 dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {code5} -55 -166 0 0 0.15 0.15 {}
T {code5_b} -55 -146 0 0 0.15 0.15 {}
T {code4} -55 -126 0 0 0.15 0.15 {}
T {code4_b} -55 -106 0 0 0.15 0.15 {}
T {code3} -55 -86 0 0 0.15 0.15 {}
T {code3_b} -55 -66 0 0 0.15 0.15 {}
T {code2} -55 -46 0 0 0.15 0.15 {}
T {code1} -55 -26 0 0 0.15 0.15 {}
T {code0} -55 -6 0 0 0.15 0.15 {}
T {column7} 55 -166 0 1 0.15 0.15 {}
T {column6} 55 -146 0 1 0.15 0.15 {}
T {column5} 55 -126 0 1 0.15 0.15 {}
T {column4} 55 -106 0 1 0.15 0.15 {}
T {column3} 55 -86 0 1 0.15 0.15 {}
T {column2} 55 -66 0 1 0.15 0.15 {}
T {column1} 55 -46 0 1 0.15 0.15 {}
T {column0} 55 -26 0 1 0.15 0.15 {}
T {row_equal3} 55 -6 0 1 0.15 0.15 {}
T {row_equal2} 55 14 0 1 0.15 0.15 {}
T {row_equal1} 55 34 0 1 0.15 0.15 {}
T {row_equal0} 55 54 0 1 0.15 0.15 {}
T {row_above3} 55 74 0 1 0.15 0.15 {}
T {row_above2} 55 94 0 1 0.15 0.15 {}
T {row_above1} 55 114 0 1 0.15 0.15 {}
T {row_above0} 55 134 0 1 0.15 0.15 {}
T {@symname} -50 150 0 0 0.15 0.15 {}
T {@name} -50 162 0 0 0.15 0.15 {}
