v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pll dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst_n dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ref_lost dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=ack_pll dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=ack_ref dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {pll} -55 -67 0 0 0.15 0.15 {}
T {ref} -55 -47 0 0 0.15 0.15 {}
T {sel} -55 -7 0 0 0.15 0.15 {}
T {rst_n} -55 13 0 0 0.15 0.15 {}
T {ref_lost} -55 33 0 0 0.15 0.15 {}
T {out} 30 -67 0 0 0.15 0.15 {}
T {ack_pll} 20 -47 0 0 0.15 0.15 {}
T {ack_ref} 20 -27 0 0 0.15 0.15 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
