v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=node dir=inout}
L 4 -60 -10 -40 -10 {}
T {node} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=band[4:0] dir=in}
L 4 -60 10 -40 10 {}
T {band[4:0]} -35 4 0 0 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vss dir=inout}
L 4 60 -10 40 -10 {}
T {vss} 35 -16 0 1 0.15 0.15 {}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
