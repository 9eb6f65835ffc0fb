# Settling case 32 codes off stops at 201 ns with a 5 ps limit

In the first whole run of the bench at tt after the TDC's delay units were changed, the settling case that starts 32 codes above the lock code stopped with "Timestep too small" at 201.13 ns of 301 ns with a 5 ps limit, after about 11 minutes. The case from the lock code ran its 201 ns at the same limit. The shape rule then repeated both cases at 3 ps, which took about 20 more minutes of CPU. The log of the stopped run had been written over by the repeat, so the node that stopped the solver is not known.

The bench now keeps the log of every failed run beside the repeat as `failed_N.log`. The cause is not mended.
