# Ring held at its metastable point after an initial condition with uic

The first scratch runs started the ring with `.ic` on one stage node and `tran ... uic`. With uic every other node starts at 0 V, so the three stages first settled together to the common trip point near 0.24 V and the ring then grew out of that balance slowly. At the slowest band it stayed there for 2.4 ns, and frequency measures that started at 4 ns read a ring that was still growing.

The benches now give the initial condition without uic. ngspice then finds an operating point with that one node held at 0 V, which puts the ring in a consistent state away from balance, and the ring runs at full swing within its first cycle at every band. No kick source is used.
