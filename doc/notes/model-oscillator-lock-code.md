# Fitted ring runs fast against the transistor ring at the lock code

At tt the ring fitted from current sweeps, with the tail, DAC and steering currents taken from their operating points, put the lock code at 367.2. At code 367 the whole transistor loop, free-running, gave 3.7411 GHz where the fit gave 3.7499 GHz, 0.24% fast, about 16 DAC codes. The earlier fit with the real tail at five codes had put the lock code at 390.7. The ten-cycle run without a step then drifted 9.5 ps a cycle from its first edge, and its reference spur read -32.5 dBc from that drift.

The cause was not isolated. The sweeps feed the rail from an ideal current source, while in the loop the tail and steering see the rail's ripple at the ring frequency, so their mean current need not be the operating-point current at the mean rail voltage.

The bench now runs the whole transistor loop free-running at the fitted lock code once, scales `f_center` so that the fitted ring gives the transistor ring's frequency there, and moves the lock code by the remaining error over the DAC gain. The settling runs use the matched fit, and the bench prints the error before the match as `oscillator_fit_error_pct`.
