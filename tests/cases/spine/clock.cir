* a 3.75 GHz clock of 60% duty at the spine end, 100 ps after the switch output, written as the spine bench writes its tables
vtile tile 0 pulse(0 0.7 100p 20p 20p 140p 266.6667p)
vout out 0 pulse(0 0.7 0 20p 20p 140p 266.6667p)
vack_pll ack_pll 0 pwl(0 0 500p 0 520p 0.7)
vack_ref ack_ref 0 pwl(0 0.7 500p 0.7 520p 0)
vpll pll 0 0
.options method=trap
.tran 1p 1.2e-09 0 4p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata clock.txt v(tile) v(out) v(ack_pll) v(ack_ref) v(pll)
.endc
.end
