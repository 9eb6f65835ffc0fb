# Operating point of the calibration deck fails at ff, -40 C

The first trim deck ran at tt and ss but stopped at ff with "Timestep too small; initial timepoint", after gmin and source stepping had both failed. A deck with only bbpd failed the same way, while bias, tdc_dac and delay units on their own converged.

The dynamic nodes of the true single-phase flops float at DC, and at -40 C the leakage that holds them is too small for the solver. Initial conditions on the divider nodes did not help.

The decks of `scripts/trim.tcl` and `benches/tdc.tcl` set `rshunt=1e9`, 1 nS from every node to ground. At full swing that is 0.7 nA, under a millivolt per nanosecond on a held flop node of 1 fF and about 1e-5 of a unit's ramp current.
