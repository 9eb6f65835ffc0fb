v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clk dir=in}
L 4 -60 -20 -40 -20 {}
T {clk} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=p[2:0] dir=in}
L 4 -60 0 -40 0 {}
T {p[2:0]} -35 -6 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=fb dir=out}
L 4 60 -20 40 -20 {}
T {fb} 35 -26 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=vdd dir=inout}
L 4 60 0 40 0 {}
T {vdd} 35 -6 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
L 4 60 20 40 20 {}
T {vss} 35 14 0 1 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
