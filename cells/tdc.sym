v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
L 4 -80 0 -70 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
T {ref} -65 -6 0 0 0.2 0.2 {}
L 4 -80 20 -70 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=in}
T {fb} -65 14 0 0 0.2 0.2 {}
L 4 -80 40 -70 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ext_on dir=in}
T {ext_on} -65 34 0 0 0.2 0.2 {}
L 4 -80 60 -70 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=code[7:0] dir=out}
T {code[7:0]} -65 54 0 0 0.2 0.2 {}
L 4 -80 80 -70 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=region[4:0] dir=out}
T {region[4:0]} -65 74 0 0 0.2 0.2 {}
L 4 -80 100 -70 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=lead dir=out}
T {lead} -65 94 0 0 0.2 0.2 {}
L 4 -80 120 -70 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=bias dir=in}
T {bias} -65 114 0 0 0.2 0.2 {}
L 4 -80 140 -70 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vdd dir=inout}
T {vdd} -65 134 0 0 0.2 0.2 {}
L 4 -80 160 -70 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vss dir=inout}
T {vss} -65 154 0 0 0.2 0.2 {}
T {@symname} -75 -16 0 0 0.2 0.2 {}
T {@name} -75 184 0 0 0.2 0.2 {}
