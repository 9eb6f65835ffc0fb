.subckt inverter a y vdd vss
N1 y a vss vss nmos_rvt l=20n nfin=1 m=1
N2 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
c1 y vss 'cwire'
.ends inverter
.subckt BUFFER a y vdd vss
x1 a mid vdd vss inverter
x2 mid y vdd vss INVERTER
N3 y
+ a vss vss nmos_lvt l=20n nfin=1 m=4
r1 a y 1meg
.ends
