v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=x1 k=1"}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
L 4 -80 0 -70 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -65 -6 0 0 0.2 0.2 {}
L 4 -80 20 -70 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=out dir=out}
T {out} -65 14 0 0 0.2 0.2 {}
L 4 -80 40 -70 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias dir=in}
T {bias} -65 34 0 0 0.2 0.2 {}
L 4 -80 60 -70 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
T {vdd} -65 54 0 0 0.2 0.2 {}
L 4 -80 80 -70 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -65 74 0 0 0.2 0.2 {}
T {@symname} -75 -16 0 0 0.2 0.2 {}
T {@name} -75 104 0 0 0.2 0.2 {}
