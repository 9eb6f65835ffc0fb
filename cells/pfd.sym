v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 -40 70 40 70 {}
L 4 -40 -70 -40 70 {}
L 4 40 -70 40 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=ref dir=in}
L 4 -60 -50 -40 -50 {}
T {ref} -35 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=fb dir=in}
L 4 -60 -30 -40 -30 {}
T {fb} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=gate dir=in}
L 4 -60 -10 -40 -10 {}
T {gate} -35 -16 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=up dir=out}
L 4 60 -50 40 -50 {}
T {up} 35 -56 0 1 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=upb dir=out}
L 4 60 -30 40 -30 {}
T {upb} 35 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=dn dir=out}
L 4 60 -10 40 -10 {}
T {dn} 35 -16 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=dnb dir=out}
L 4 60 10 40 10 {}
T {dnb} 35 4 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=vdd dir=inout}
L 4 60 30 40 30 {}
T {vdd} 35 24 0 1 0.15 0.15 {}
B 5 57.5 47.5 62.5 52.5 {name=vss dir=inout}
L 4 60 50 40 50 {}
T {vss} 35 44 0 1 0.15 0.15 {}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
