# PFD: gain step near zero error

The first PFD sized for the real steering load (16-fin output inverters driving 160 fins of switch gates) kept the 2-fin pulse stage and a 2-fin reset gate. At tt (scratch run on transistors) UP minus DN was +26.3 ps for +20 ps of error and +110.3 ps for +100 ps, a gain of 1.3 near zero against 1.1 for large errors.

The reset rose 4 ps sooner when one pulse node was already low than when both fell together, because the OAI's series pmos pair then had one device fully on. The pulse nodes carried the first output inverter, the pass gate and the reset gate, so their falling edges were slow, which made the difference large.

The pulse stage now has 4 fins and the reset gate 1 fin, so the pulse nodes fall faster and see less load. The same run gives +21.7 ps for +20 ps and +102.2 ps for +100 ps.
