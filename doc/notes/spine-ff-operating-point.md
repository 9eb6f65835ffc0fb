# Spine bench: no operating point at the fast corner

At ff_0p735v_m40c ngspice found no operating point for the clock switch. Gmin stepping and source stepping both failed, and the run stopped before the transient. The switch alone failed in the same way, while the spine alone converged. The stack nodes between two devices that are both off carry only a few femtoamperes at -40 C, so the matrix is close to singular there.

A shunt of 10 Gohm on every node (`rshunt`) gave an operating point, but the transient that followed took steps of about 1 fs and had not reached 5 ns after 5 minutes of CPU time.

The bench now skips the operating point (`uic`). Every deck holds `rst_n` low from the first instant, or sets the enables through `.ic` before it pulses the reset, so the flip-flops start from a known state. The same 5 ns then took 5 s.
