.subckt pair a b vdd vss
x1 a mid vdd vss buffer
x2 mid b vdd vss inverter width=2
.ends
