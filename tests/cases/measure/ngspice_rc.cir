* 1 GHz sine into an RC low-pass, written with wrdata for the read_table tests
v1 a 0 sin(0 1 1g)
r1 a y 1k
c1 y 0 0.1p
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata ngspice_rc.txt v(a) v(y) i(v1)
.endc
.end
